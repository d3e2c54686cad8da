mullion-iq supply current of each block during calibration at 868 MHz
.include ../spice/iq_core.spice
.include ../spice/sequencer.spice
.include mixer_load.spice

.param flo=868e6
.option klu

* SUPPLIES
vss vss 0 0
vdd_core vdd_core 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_comb vdd_comb 0 {vdd}
vdd_sq vdd_sq 0 {vdd}
vdd_int vdd_int 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}
vdd_seq vdd_seq 0 {vdd}

* LO, 1.0 V PEAK DIFFERENTIAL BEHIND 100 OHM
vlop lo_sp 0 dc 0 sin(0 0.5 {flo})
vlon lo_sn 0 dc 0 sin(0 -0.5 {flo})
rlop lo_sp lo_p 50
rlon lo_sn lo_n 50

* REFERENCE CURRENT
vchip chip 0 {vdd}
iref chip ibias 10u

* CLOCK AND RESET
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 97n 0 97.2n {vdd})
rrst rst_s rst_n 50

* BLOCKS
* The connections of mullion_iq and detector, repeated here so that each block has its own supply.
xbias vdd_bias vss ibias pd vcm vbsf vbn vbmux vref ibc ibs ibi bias
xcore vdd_core vss vcm vbsf vbn lo_p lo_n ip in qp qn t0 t1 t2 t3 t4 t5 half iq_core
xcomb vdd_comb vss ibc vbmux sel pair ip in qp qn dp dn combiner
xsq vdd_sq vss ibs rst dp dn isq pd squarer
xint vdd_int vss ibi vref isq vg vg rst hold cf smp vout vsample integrator
xcmp vdd_cmp vss strobe vsample vout cmp comparator
xsequencer vdd_seq vss clk rst_n cmp t0 t1 t2 t3 t4 t5 half sel pair cf rst hold smp strobe pd done sequencer

* MIXER GATES
xload_ip ip vss mixer_load
xload_in in vss mixer_load
xload_qp qp vss mixer_load
xload_qn qn vss mixer_load

* WIRE ESTIMATES, as in mullion_iq and detector
cw_lo_p lo_p vss 15f
cw_lo_n lo_n vss 15f
cw_ip ip vss 20f
cw_in in vss 20f
cw_qp qp vss 20f
cw_qn qn vss 20f
cw_vcm vcm vss 20f
cw_vbsf vbsf vss 20f
cw_vbn vbn vss 20f
cw_vbmux vbmux vss 20f
cw_vref vref vss 20f
cw_dp dp vss 8f
cw_dn dn vss 8f
cw_isq isq vss 10f
cw_vg vg vss 15f
cw_vout vout vss 20f
cw_vsample vsample vss 15f

.control
save i(vdd_core) i(vdd_bias) i(vdd_comb) i(vdd_sq) i(vdd_int) i(vdd_cmp) i(vdd_seq) v(t5) v(t4)
* The step limit avoids an exact divisor of the 50 ns clock, which stalls the cosimulation.
tran 36p 770n

* AVERAGES OVER THE FIRST TWO DECISIONS
* The synchroniser releases the first reset slot on the clock edge at 160 ns.
meas tran core_avg avg i(vdd_core) from=160n to=760n
meas tran bias_avg avg i(vdd_bias) from=160n to=760n
meas tran combiner_avg avg i(vdd_comb) from=160n to=760n
meas tran squarer_avg avg i(vdd_sq) from=160n to=760n
meas tran integrator_avg avg i(vdd_int) from=160n to=760n
meas tran comparator_avg avg i(vdd_cmp) from=160n to=760n
meas tran sequencer_avg avg i(vdd_seq) from=160n to=760n
meas tran code_t5 find v(t5) at=700n
meas tran code_t4 find v(t4) at=700n

let vddv = @vdd_core[dc]
let current_core_ma = -1e3 * core_avg
let current_bias_ma = -1e3 * bias_avg
let current_combiner_ma = -1e3 * combiner_avg
let current_squarer_ma = -1e3 * squarer_avg
let current_integrator_ma = -1e3 * integrator_avg
let current_comparator_ma = -1e3 * comparator_avg
let current_sequencer_ma = -1e3 * sequencer_avg
let current_total_ma = current_core_ma + current_bias_ma + current_combiner_ma + current_squarer_ma + current_integrator_ma + current_comparator_ma + current_sequencer_ma
let power_total_mw = vddv * current_total_ma
print current_core_ma current_bias_ma current_combiner_ma current_squarer_ma current_integrator_ma current_comparator_ma current_sequencer_ma current_total_ma power_total_mw
.endc
.end
