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
xsq vdd 0 ibs rst dp dn isq squarer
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
* The memory gate (net6 of the squarer) floats once the store switch opens. It is held at the
* value stored in the reset slot through a noiseless resistor, which is opened for the store.
vmem mem 0 0
rmem mem xsq.net6 1e12 noisy=0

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
save v(vout) v(isq) v(xsq.net6) v(xtcmp.clk) v(xtcmp.o1) v(xtcmp.o2) v(vdd) i(vcdp) i(vcdn)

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

* MEMORY STORE, RESET SLOT
* I through pair B, Cf shorted. The memory gate settles with the store switch closed.
alter vsel dc = $&vddv
alter vpair dc = $&vddv
alter vhold dc = $&vddv
alter vrst dc = $&vddv
op
let memory_gate_v = v(xsq.net6)
let vout_reset_v = v(vout)
print memory_gate_v vout_reset_v

* The store switch ties the memory gate to the squarer output, so a gate that does not follow it
* means net6 is no longer the memory gate and the resistor above hangs on a new node.
let store_error_v = abs(memory_gate_v - v(isq))
if store_error_v > 1e-3
  echo "Error: xsq.net6 is not the squarer's memory gate"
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
let pair_current_ua = 1e6 * (i(vcdp) + i(vcdn))
print vout_integrate_v pair_current_ua
save all

* NOISE OF THE INTEGRATOR INPUT CURRENT
* Read as volts across 1 ohm.
destroy all
noise v(isense) vip dec 50 1e3 2e10
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata current_noise.dat onoise_spectrum

* SOURCES OF THAT CURRENT AT 5 MHZ
* One summary point gives each device's own density, one column each.
destroy all
noise v(isense) vip lin 1 5e6 5e6 1
setplot noise1
wrdata current_sources.dat all

* NOISE AT THE INTEGRATOR OUTPUT WHILE IT HOLDS
* The sample and the strobe are both taken with hold high, so this is the OTA's own noise
* as the comparator sees it at both instants.
alter vhold dc = $&vddv
destroy all
noise v(vout) vip dec 50 1e3 2e10
setplot noise1
wrdata hold_noise.dat onoise_spectrum

* INPUT-REFERRED NOISE OF THE COMPARATOR PAIR
destroy all
noise v(cdp, cdn) vcin dec 50 1e3 2e10
setplot noise1
let tau_ns = onoise_spectrum * 0 + $tau_ns
wrdata comparator_noise.dat inoise_spectrum tau_ns
.endc
.end
