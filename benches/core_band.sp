mullion-iq core by AC over all trim codes at frequencies across the band, for the datasheet
.include ../spice/iq_core.spice
.include mixer_load.spice

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vchip chip 0 {vdd}
iref chip ibias 10u

* LO BEHIND 100 OHM
vlop lo_sp 0 dc 0 ac 0.5
vlon lo_sn 0 dc 0 ac 0.5 180
rlop lo_sp lo_p 50
rlon lo_sn lo_n 50

* DUT, FINAL STATE
xbias vdd vss ibias vdd vcm vbsf vbn vbmux vref vdd vdd vdd bias
xcore vdd vss vcm vbsf vbn lo_p lo_n ip in qp qn t0 t1 t2 t3 t4 t5 half iq_core
.include trim_code.spice

* LOADS
xload_ip ip vss mixer_load
xload_in in vss mixer_load
xload_qp qp vss mixer_load
xload_qn qn vss mixer_load
xtap_ip ip vbmux sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1
xtap_in in vbmux sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1
xtap_qp qp vbmux sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1
xtap_qn qn vbmux sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1

.control
save v(ip) v(in) v(qp) v(qn)
let vddv = @vdd[dc]

* One line for every code and frequency, Q over I in dB and the phase of Q less that of I
echo "code frequency mismatch_db phase_deg" > core_band.dat
let code = 0
while code < 64
  .include set_code.ctl
  ac lin 13 0.4e9 1.0e9
  .include band_point.ctl
  destroy
  ac lin 1 433e6 433e6
  .include band_point.ctl
  destroy
  ac lin 1 868e6 868e6
  .include band_point.ctl
  destroy
  let code = code + 1
end
let codes_written = code
print codes_written
.endc
.end
