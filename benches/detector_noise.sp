mullion-iq detector noise by .noise: integrator in its integrating slot, comparator input pair biased

* I AND Q AT THEIR DC LEVEL BEHIND THE FOLLOWERS
* No LO here: .noise linearises about an operating point, and the slot sequence has none.
vip sip 0 dc 0.5 ac 1
vin sin 0 0.5
vqp sqp 0 0.5
vqn sqn 0 0.5
rip sip ip 150
rin sin in 150
rqp sqp qp 150
rqn sqn qn 150
cip ip 0 150f
cin in 0 150f
cqp qp 0 150f
cqn qn 0 150f

* BIAS CELL FROM THE 10 UA REFERENCE
vdd vdd 0 {vdd}
vchip chip 0 {vdd}
iref chip ibias 10u
vpd pd_a 0 0
xbpd pd_a 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbias vdd 0 ibias pd vcm vbsf vbn vbmux vref ibc ibs ibi bias

* CONTROLS, SET BY THE CONTROL BLOCK
vsel sel_a 0 0
vpair pair_a 0 0
vcf cf_a 0 0
vhold hold_a 0 0
vrst rst_a 0 0
vsmp smp_a 0 0
vstrobe strobe_a 0 0
xbsel sel_a 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbpair pair_a 0 0 vdd vdd pair sky130_fd_sc_hd__buf_2
xbcf cf_a 0 0 vdd vdd cf sky130_fd_sc_hd__buf_2
xbhold hold_a 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbrst rst_a 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbsmp smp_a 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xbstrobe strobe_a 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* DETECTOR
* The cells and wire estimates of the detector, with a zero-volt source that reads the squarer's
* current into the integrator.
xcomb vdd 0 ibc vbmux sel pair ip in qp qn dp dn combiner
xsq vdd 0 ibs rst dp dn isq pd squarer
vsense isq isq_int 0
xint vdd 0 ibi vref isq_int vg vg rst hold cf smp vout vsample integrator
xcmp vdd 0 strobe vsample vout cmp comparator
cw_dp dp 0 8f
cw_dn dn 0 8f
cw_isq isq 0 10f
cw_vg vg 0 15f
cw_vout vout 0 20f
cw_vsample vsample 0 15f
hsense isense 0 vsense 1

* OPERATING POINT OF THE INTEGRATING SLOT
* With Cf alone in the loop the integrator has no DC operating point. The bench-only inductor
* closes it at DC and resonates with Cf near 160 Hz, far below the 5 MHz of the 200 ns window.
lop vout vg 1e6
* The memory gate (mem in the squarer) floats once the store switch opens. It is held at the
* value stored in the reset slot through a noiseless resistor, which is opened for the store.
vmem mem 0 0
rmem mem xsq.mem 1e12 noisy=0

* SIGNAL AT THE I TAPS
* Noiseless bench currents, set in the control section.
itap_p 0 xcomb.tap_ip dc 0
itap_n xcomb.tap_in 0 dc 0

* TAP NODES AS THE LO SEES THEM
* A DC difference at the pair gates turns their low-frequency noise into squared current, where
* the LO moves it to fLO. There each tap node sees about 5.6k (23 fF of tap and about 10 fF of gate
* at 868 MHz) in place of its resistor to vbmux, so noiseless 5.6k loads set that level of tap
* noise. The pairs' own flicker noise is still counted in full.
rlo_ip xcomb.tap_ip vbmux 5.6k noisy=0
rlo_in xcomb.tap_in vbmux 5.6k noisy=0
rlo_qp xcomb.tap_qp vbmux 5.6k noisy=0
rlo_qn xcomb.tap_qn vbmux 5.6k noisy=0

* COMPARATOR INPUT PAIR, BIASED AT THE START OF A DECISION
* The 16/1 pair and 4/0.15 tail of the StrongARM, tail on, drains at vdd. Each drain current
* is read by a zero-volt source and a 1 ohm transresistance, so the noise is that of the pair.
vcin cinp 0 dc {vdd/2} ac 1
vcref cinn 0 {vdd/2}
xcm2 cdp_s cinp ctail 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xcm3 cdn_s cinn ctail 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xcm1 ctail vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
vcdp vdd cdp_s 0
vcdn vdd cdn_s 0
hcdp cdp 0 vcdp 1
hcdn cdn 0 vcdn 1

* COMPARATOR FOR ITS INTEGRATION TIME
* A second comparator decides 1 mV, so that its input pair integrates as in a close decision.
vtp tinp 0 {vdd/2 + 0.5m}
vtn tinn 0 {vdd/2 - 0.5m}
vtstrobe tstrobe_a 0 pwl(0 0 10n 0 10.1n {vdd})
xbtstrobe tstrobe_a 0 0 vdd vdd tstrobe sky130_fd_sc_hd__buf_2
xtcmp vdd 0 tstrobe tinp tinn tcmp comparator

.csparam supply={vdd}

.control
save v(vout) v(isq) v(xsq.mem) v(xcomb.tap_ip) v(xcomb.tap_in) i(vsense) v(xtcmp.clk) v(xtcmp.o1) v(xtcmp.o2) v(vdd) i(vcdp) i(vcdn)

* INTEGRATION TIME OF THE STRONGARM
* From the tail clock at half supply to the latch outputs' mean falling by 0.4 V,
* where the PMOS of the latch turns on and regeneration takes over.
* The inductor is shorted for this run, since a 1 MH inductor stops the transient at its start.
let vddv = supply
let half = vddv / 2
let olevel = vddv - 0.4
alter lop inductance = 1n
tran 5p 20n
let ocm = (v(xtcmp.o1) + v(xtcmp.o2)) / 2
meas tran tclk when v(xtcmp.clk)=$&half rise=1
meas tran tlatch when ocm=$&olevel fall=1
let comparator_tau_ns = 1e9 * (tlatch - tclk)
print comparator_tau_ns
set tau_ns = "$&comparator_tau_ns"
destroy all
alter lop inductance = 1e6

* TAP RESISTANCE
* The taps are AC-coupled, so the squarer's signal current is set by a DC difference at the I taps.
* Test currents into tap_ip and out of tap_in read the load of each to vbmux at this corner.
alter vsel dc = $&vddv
alter vpair dc = $&vddv
alter vhold dc = $&vddv
alter vrst dc = $&vddv
op
let tap_zero = v(xcomb.tap_ip) - v(xcomb.tap_in)
set tap_zero = "$&tap_zero"
alter itap_p dc = 1u
alter itap_n dc = 1u
op
let tap_resistance = (v(xcomb.tap_ip) - v(xcomb.tap_in) - $tap_zero) / 2u
print tap_resistance
set tap_resistance = "$&tap_resistance"
alter itap_p dc = 0
alter itap_n dc = 0

* SIGNAL LEVELS
* At 250 mV peak differential a channel the taps leave 0.15 V peak differential at the pair gates,
* so 0.053 V a side has its mean square (one pair on), and 0.075 V a side twice that (both pairs
* on, as the phase decisions will have). A run without signal is kept beside them.
foreach side 0 0.053 0.075
  set level = both
  if $side < 0.06
    set level = single
  end
  if $side < 0.01
    set level = none
  end
  let tap_current = $side / $tap_resistance
  set tap_current = "$&tap_current"

  * SQUARED CURRENT
  * The memory holds the store made without signal, and the signal is then applied in S1,
  * so the current into the integrator is the squarer's signal current.
  alter itap_p dc = 0
  alter itap_n dc = 0
  alter rmem resistance = 1e12
  alter vsel dc = $&vddv
  alter vpair dc = $&vddv
  alter vhold dc = $&vddv
  alter vrst dc = $&vddv
  op
  let memory_zero_v = v(xsq.mem)
  alter vmem dc = $&memory_zero_v
  alter rmem resistance = 1
  alter itap_p dc = $tap_current
  alter itap_n dc = $tap_current
  alter vsel dc = 0
  alter vpair dc = 0
  alter vhold dc = 0
  alter vrst dc = 0
  op
  let squared_ua = 1e6 * i(vsense)
  let tap_difference_mv = 1e3 * (v(xcomb.tap_ip) - v(xcomb.tap_in))
  echo "squared_{$level}_ua = $&squared_ua"
  echo "tap_difference_{$level}_mv = $&tap_difference_mv"

  * MEMORY STORE, RESET SLOT
  * I through pair B, Cf shorted, signal on. The memory gate settles with the store switch closed.
  alter rmem resistance = 1e12
  alter vsel dc = $&vddv
  alter vpair dc = $&vddv
  alter vhold dc = $&vddv
  alter vrst dc = $&vddv
  op
  let memory_gate_v = v(xsq.mem)
  let vout_reset_v = v(vout)
  echo "memory_gate_{$level}_v = $&memory_gate_v"

  * The store switch ties the memory gate to the squarer output, so a gate that does not follow it
  * means mem is no longer the memory gate and the resistor above hangs on a new node.
  let store_error_v = abs(memory_gate_v - v(isq))
  if store_error_v > 1e-3
    echo "Error: xsq.mem is not the squarer's memory gate"
    let stop = memory_gate_not_found
  end
  alter vmem dc = $&memory_gate_v
  alter rmem resistance = 1

  * INTEGRATING SLOT S1
  * I through pair A, Cf in its + sense, hold and sample switches open, comparator tracking.
  alter vsel dc = 0
  alter vpair dc = 0
  alter vhold dc = 0
  alter vrst dc = 0
  op
  let vout_integrate_v = v(vout)
  echo "vout_integrate_{$level}_v = $&vout_integrate_v"
  save all

  * NOISE OF THE INTEGRATOR INPUT CURRENT
  * Read as volts across 1 ohm.
  destroy all
  noise v(isense) vip dec 50 1e3 2e10
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  wrdata current_noise_{$level}.dat onoise_spectrum

  * SOURCES OF THAT CURRENT AT 5 MHZ
  * One summary point gives each device's own density, one column each.
  destroy all
  noise v(isense) vip lin 1 5e6 5e6 1
  setplot noise1
  wrdata current_sources_{$level}.dat all

  * NOISE AT THE INTEGRATOR OUTPUT WHILE IT HOLDS
  * The sample and the strobe are both taken with hold high, so this is the OTA's own noise
  * as the comparator sees it at both instants.
  alter vhold dc = $&vddv
  destroy all
  noise v(vout) vip dec 50 1e3 2e10
  setplot noise1
  wrdata hold_noise_{$level}.dat onoise_spectrum
  destroy all
end

* INPUT-REFERRED NOISE OF THE COMPARATOR PAIR
destroy all
noise v(cdp, cdn) vcin dec 50 1e3 2e10
setplot noise1
let tau_ns = onoise_spectrum * 0 + $tau_ns
wrdata comparator_noise.dat inoise_spectrum tau_ns
.endc
.end
