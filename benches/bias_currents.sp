mullion-iq bias cell currents into their loads, power-down low

* SUPPLIES AND REFERENCE
vss vss 0 0
vdd vdd 0 {vdd}
vchip chip 0 {vdd}
iref chip ibias 10u
vpd pd 0 0

* LOADS
* Each output is held near its level in the detector (the diode that it feeds) through a meter.
vlc lc 0 {vdd-0.55}
vls ls 0 {vdd-0.55}
vli li 0 {vdd-0.55}
vmc lc ibc 0
vms ls ibs 0
vmi li ibi 0
rcm vcm 0 1g
rsf vbsf 0 1g

xbias vdd vss ibias pd vcm vbsf vbn vbmux vref ibc ibs ibi bias

.control
op
let ibc_ua = 1e6 * i(vmc)
let ibs_ua = 1e6 * i(vms)
let ibi_ua = 1e6 * i(vmi)
let ibs_ratio = ibs_ua / 10
let ibc_ratio = ibc_ua / 80
let supply_ua = -1e6 * i(vdd)
let vcm_v = v(vcm)
let vbn_v = v(vbn)
let vbmux_v = v(vbmux)
let vref_v = v(vref)
print ibc_ua ibs_ua ibi_ua ibs_ratio ibc_ratio supply_ua vcm_v vbn_v vbmux_v vref_v

* POWER-DOWN
* ibs and ibi keep flowing: the squarer's filtered lines hold their charge and the integrator stays settled.
alter vpd dc = $&v(vdd)
op
let ibc_pd_ua = 1e6 * i(vmc)
let ibs_pd_ua = 1e6 * i(vms)
let ibi_pd_ua = 1e6 * i(vmi)
print ibc_pd_ua ibs_pd_ua ibi_pd_ua
.endc
.end
