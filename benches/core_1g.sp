mullion-iq core at the LO frequency flo, 1.0 GHz unless set: best code by AC, then phase and swing by transient
.include ../spice/iq_core.spice
.include mixer_load.spice
.param flo=1e9
.csparam flo={flo}

* Same figures as Sparse to the printed digits in about 60 % of the time. The deck has no .noise, which KLU breaks.
.option klu

* SUPPLIES
* The core and the bias cell have their own rails so that each one's power can be read.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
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
* Final state: half leg on, detector powered down (pd high), so its three currents are zero.
xbias vddb vss ibias vddb vcm vbsf vbn vbmux vref vddb vddb vddb bias
xcore vdd vss vcm vbsf vbn lo_p lo_n ip in qp qn t0 t1 t2 t3 t4 t5 half iq_core

* TRIM CODE
.include trim_code.spice

* LOADS
xload_ip ip vss mixer_load
xload_in in vss mixer_load
xload_qp qp vss mixer_load
xload_qn qn vss mixer_load
* The combiner's input is stood in for by its 25 fF tap MIM into a node held at the mux park level,
* which loads I and Q alike. core_1g_top.sp loads them with the whole detector as the top level has it.
xtap_ip ip vbmux sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1
xtap_in in vbmux sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1
xtap_qp qp vbmux sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1
xtap_qn qn vbmux sky130_fd_pr__cap_mim_m3_1 W=3.39 L=3.39 MF=1 m=1

.control
save v(ip) v(in) v(qp) v(qn) i(vdd) i(vddb)
let vddv = @vdd[dc]

* POWER
op
let power_core_mw = -1e3 * vddv * i(vdd)
let power_bias_mw = -1e3 * vddv * i(vddb)
print power_core_mw power_bias_mw
destroy

.include core_1g.ctl
.endc
.end
