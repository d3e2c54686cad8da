mullion-iq core at the LO frequency flo, 1.0 GHz unless set, loaded as in the whole IP once calibrated
.include ../spice/iq_core.spice
.include ../spice/detector.spice
.include mixer_load.spice
.param flo=1e9
.csparam flo={flo}

* Same figures as Sparse to the printed digits in about 60 % of the time. The deck has no .noise, which KLU breaks.
.option klu

* SUPPLIES
* The core has its own rail so that its power can be read apart from the bias cell and detector.
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0

* REFERENCE CURRENT
vchip chip 0 {vdd}
iref chip ibias 10u

* LO, 1.0 V PEAK DIFFERENTIAL BEHIND 100 OHM
vlop lo_sp 0 dc 0 ac 0.5 sin(0 0.5 {flo})
vlon lo_sn 0 dc 0 ac 0.5 180 sin(0 -0.5 {flo})
rlop lo_sp lo_p 50
rlon lo_sn lo_n 50

* DUT
* The connections of mullion_iq without its sequencer, whose outputs are held at their levels after done.
xbias vdda vss ibias pd vcm vbsf vbn vbmux vref ibc ibs ibi bias
xcore vdd vss vcm vbsf vbn lo_p lo_n ip in qp qn t0 t1 t2 t3 t4 t5 half iq_core
xdetector vdda vss ip in qp qn vbmux vref ibc ibs ibi sel pair cf rst hold smp strobe cmp pd detector

* WIRE ESTIMATES, as in mullion_iq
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

* TRIM CODE
.include trim_code.spice

* DETECTOR CONTROLS AFTER DONE
* The sequencer rests in the reset slot: sel, pair, rst and hold high, cf, smp and strobe low, pd high.
* The mux then holds pair B on the I taps, so I carries more load than Q.
vsel sel_s 0 {vdd}
vpair pair_s 0 {vdd}
vcf cf_s 0 0
vrst rst_s 0 {vdd}
vhold hold_s 0 {vdd}
vsmp smp_s 0 0
vstrobe strobe_s 0 0
vpd pd_s 0 {vdd}
rsel sel_s sel 500
rpair pair_s pair 500
rcf cf_s cf 500
rrst rst_s rst 500
rhold hold_s hold 500
rsmp smp_s smp 500
rstrobe strobe_s strobe 500
rpd pd_s pd 500

* MIXER GATES
xload_ip ip vss mixer_load
xload_in in vss mixer_load
xload_qp qp vss mixer_load
xload_qn qn vss mixer_load

.control
save v(ip) v(in) v(qp) v(qn) i(vdd) i(vdda)
let vddv = @vdd[dc]

* POWER
op
let power_core_mw = -1e3 * vddv * i(vdd)
let power_rest_mw = -1e3 * vddv * i(vdda)
print power_core_mw power_rest_mw
destroy

.include core_1g.ctl
.endc
.end
