* Calibration loop around the whole IP, shared by the loop decks (each sets flo, tstop and tmax)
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
