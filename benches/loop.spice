* Calibration loop around the whole IP, shared by loop_433 and loop_868 (each sets flo, tstop and tmax)
.include ../spice/mullion_iq.spice
.include mixer_load.spice
.csparam flo={flo}
.csparam tstop={tstop}
.csparam tmax={tmax}

* KLU runs the loop with the extracted core about twice as fast, with the same waveforms to 1e-8 V.
.option klu

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* LO, 1.0 V PEAK DIFFERENTIAL BEHIND 100 OHM
vlop lo_sp 0 dc 0 sin(0 0.5 {flo})
vlon lo_sn 0 dc 0 sin(0 -0.5 {flo})
rlop lo_sp lo_p 50
rlon lo_sn lo_n 50

* REFERENCE CURRENT
* Its own rail keeps the 10 uA out of the supply figure.
vchip chip 0 {vdd}
iref chip ibias 10u

* CLOCK AND RESET
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 97n 0 97.2n {vdd})
rrst rst_s rst_n 50

* DUT
xdut vdd vss ibias lo_p lo_n ip in qp qn clk rst_n done t0 t1 t2 t3 t4 t5 mullion_iq

* MIXER GATES
xload_ip ip vss mixer_load
xload_in in vss mixer_load
xload_qp qp vss mixer_load
xload_qn qn vss mixer_load

* AC REFERENCE
* A second core on its own rail, trimmed by bench sources in the final state (half leg on),
* gives the best code by AC at the same corner. It is quiet during the transient.
vddr vddr 0 {vdd}
iref_ac vddr ibias_ac 10u
xbias_ac vddr vss ibias_ac vddr vcm_ac vbsf_ac vbn_ac vbmux_ac vref_ac vddr vddr vddr bias
xcore_ac vddr vss vcm_ac vbsf_ac vbn_ac lo_ac_p lo_ac_n ip_ac in_ac qp_ac qn_ac r0 r1 r2 r3 r4 r5 vddr iq_core
vlo_ac_p lo_ac_sp 0 dc 0 ac 0.5
vlo_ac_n lo_ac_sn 0 dc 0 ac 0.5 180
rlo_ac_p lo_ac_sp lo_ac_p 50
rlo_ac_n lo_ac_sn lo_ac_n 50
xload_ac_ip ip_ac vss mixer_load
xload_ac_in in_ac vss mixer_load
xload_ac_qp qp_ac vss mixer_load
xload_ac_qn qn_ac vss mixer_load
* Detector taps of the main outputs, as plain capacitors on the reference
ctap_ac_ip ip_ac vss 25f
ctap_ac_in in_ac vss 25f
ctap_ac_qp qp_ac vss 25f
ctap_ac_qn qn_ac vss 25f
vt0 r0 0 0
vt1 r1 0 0
vt2 r2 0 0
vt3 r3 0 0
vt4 r4 0 0
vt5 r5 0 0

.control
* AC SWEEP OF ALL CODES
let vddv = @vdd[dc]
let sweep_freq = flo
set ip = ip_ac in = in_ac qp = qp_ac qn = qn_ac
.include sweep_codes.ctl
let best_ac_code = best_code
let best_ac_mismatch_db = mismatch[best_code]
print best_ac_code best_ac_mismatch_db

* CALIBRATION
save v(ip) v(in) v(qp) v(qn) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vdd)
tran $&tmax $&tstop
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ip) v(in) v(qp) v(qn) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vdd)
.endc
