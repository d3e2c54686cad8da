mullion-iq core by AC over all trim codes: balance frequency and quadrature there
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

* DESIGN VALUES
* Units of 7.5 kohm, G0 of 5.5 units, switch Ron 4.6 % of its leg, C of 0.5 pF
let g0 = 5.5 / 7500
let glsb = 1 / (15000 * 1.046)
let cap = 0.5e-12

let worst_frequency = 0
let worst_phase = 0
let code = 0
while code < 64
  .include set_code.ctl
  ac dec 400 1.5e8 3e9
  let ratio = db(mag(v(qp) - v(qn)) / mag(v(ip) - v(in)))
  let phase = 180 / pi * (cph(v(qp) - v(qn)) - cph(v(ip) - v(in)))

  * A measure that fails leaves these at zero, which counts as a 100 % miss.
  let fbalance = 0
  let pbalance = 0
  meas ac fbalance when ratio=0
  meas ac pbalance find phase at=fbalance
  let fdesign = (g0 + (code + 0.5) * glsb) / (2 * pi * cap)
  let ferror = 100 * abs(fbalance / fdesign - 1)
  let perror = abs(pbalance - 90)
  echo "code $&code balance $&fbalance Hz design $&fdesign Hz phase $&pbalance"
  if ferror > worst_frequency
    let worst_frequency = ferror
  end
  if perror > worst_phase
    let worst_phase = perror
  end
  destroy
  let code = code + 1
end
let ac_freq_error_pct = worst_frequency
let ac_phase_error_deg = worst_phase
print ac_freq_error_pct ac_phase_error_deg
.endc
.end
