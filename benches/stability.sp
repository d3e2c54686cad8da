mullion-iq integrator loop gain, Tian injection at the OTA input

vdd vdd 0 {vdd}
iibc ibc 0 80u
iibs ibs 0 10u
iibi ibi 0 10u
vbm vbm 0 0.35
rbm vbm vbmux 40k
vrf vrf 0 {vdd/2}
rrf vrf vref 50k

* I AND Q AT THEIR DC LEVEL
vip ip 0 0.5
vin in 0 0.5
vqp qp 0 0.5
vqn qn 0 0.5

* CONTROLS, INTEGRATING WITH THE SAMPLE SWITCH CLOSED
vsel sel_a 0 0
vpair pair_a 0 0
vcf cf_a 0 0
vhold hold_a 0 0
vrst rst_a 0 0
vsmp smp_a 0 {vdd}
vstrobe strobe_a 0 0
xbsel sel_a 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbpair pair_a 0 0 vdd vdd pair sky130_fd_sc_hd__buf_2
xbcf cf_a 0 0 vdd vdd cf sky130_fd_sc_hd__buf_2
xbhold hold_a 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbrst rst_a 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbsmp smp_a 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xbstrobe strobe_a 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* DETECTOR WITH THE LOOP BROKEN BETWEEN VG AND THE OTA INPUT
xcomb vdd 0 ibc vbmux sel pair ip in qp qn dp dn combiner
vpd pd 0 0
xsq vdd 0 ibs rst dp dn isq pd squarer
xint vdd 0 ibi vref isq vg inm rst hold cf smp vout vsample integrator
xcmp vdd 0 strobe vsample vout cmp comparator

* WIRE ESTIMATES, as in the detector
cw_dp dp 0 8f
cw_dn dn 0 8f
cw_isq isq 0 10f
cw_vg vg 0 15f
cw_vout vout 0 20f
cw_vsample vsample 0 15f

vi inm vg dc 0 ac 1
ii 0 vg dc 0 ac 0
* Bench-only inductor closes the loop at DC for the operating point and is open
* above a few kHz, where the margin is read
lop vout vg 1k

.control
save v(vg) v(inm) v(vdd) i(vi)
op
let vsupply = v(vdd)

* integrating
ac dec 20 1k 10g
let tv = -v(vg)/v(inm)
alter vi ac = 0
alter ii ac = 1
ac dec 20 1k 10g
let ti = -(1 + i(vi))/i(vi)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_int when tdb=0 fall=last
meas ac ph_int find tph at=fu_int

* reset, Cf shorted and the sample switch open
alter vrst dc = op1.vsupply
alter vhold dc = op1.vsupply
alter vsmp dc = 0
alter vi ac = 1
alter ii ac = 0
ac dec 20 1k 10g
let tv = -v(vg)/v(inm)
alter vi ac = 0
alter ii ac = 1
ac dec 20 1k 10g
let ti = -(1 + i(vi))/i(vi)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fu_rst when tdb=0 fall=last
meas ac ph_rst find tph at=fu_rst

let pm_integrate_deg = 180 + ac2.ph_int
let pm_reset_deg = 180 + ph_rst

* The continuous phase can start a turn away from zero, so a margin is brought into -180..180
* before it is judged. A loop with positive feedback at crossover then reads negative.
if pm_integrate_deg > 180
  let pm_integrate_deg = pm_integrate_deg - 360
end
if pm_integrate_deg < -180
  let pm_integrate_deg = pm_integrate_deg + 360
end
if pm_reset_deg > 180
  let pm_reset_deg = pm_reset_deg - 360
end
if pm_reset_deg < -180
  let pm_reset_deg = pm_reset_deg + 360
end
let phase_margin_deg = min(pm_integrate_deg, pm_reset_deg)
let funity_integrate_mhz = ac2.fu_int/1e6
let funity_reset_mhz = fu_rst/1e6
print phase_margin_deg pm_integrate_deg pm_reset_deg funity_integrate_mhz funity_reset_mhz
.endc
.end
