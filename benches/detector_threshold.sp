mullion-iq detector threshold, Q leading and Q lagging

.param flo=868e6 amp=0.125 qsign=1

* I AND Q BEHIND THE FOLLOWERS
* Q against I: -0.1 dB, 0 dB, then +0.1 dB. qsign = -1 swaps qp and qn, so Q lags
vai ai 0 {amp}
vaq aq 0 pwl(0 {amp*0.988553} 400n {amp*0.988553} 401n {amp} 700n {amp} 701n {amp*1.011579})
bip sip 0 v = 0.5 + v(ai)*sin(2*pi*flo*time)
bin sin 0 v = 0.5 - v(ai)*sin(2*pi*flo*time)
bqp sqp 0 v = 0.5 + qsign*v(aq)*cos(2*pi*flo*time)
bqn sqn 0 v = 0.5 - qsign*v(aq)*cos(2*pi*flo*time)
rip sip ip 150
rin sin in 150
rqp sqp qp 150
rqn sqn qn 150
* mixer gate stand-in
cip ip 0 150f
cin in 0 150f
cqp qp 0 150f
cqn qn 0 150f

* BIAS
vdd vdd 0 {vdd}
iibc ibc 0 80u
iibs ibs 0 10u
iibi ibi 0 10u
vpd pd 0 0
vbm vbm 0 0.35
rbm vbm vbmux 40k
vrf vrf 0 {vdd/2}
rrf vrf vref 50k

* CONTROLS IN THE SEQUENCER TIMING
vsel sel_a 0 pwl(0n {vdd} 150n {vdd} 150.1n 0 250n 0 250.1n {vdd} 450n {vdd} 450.1n 0 550n 0 550.1n {vdd} 750n {vdd} 750.1n 0 850n 0 850.1n {vdd})
vpair pair_a 0 pwl(0n {vdd} 150n {vdd} 150.1n 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0 300n 0 300.1n {vdd} 450n {vdd} 450.1n 0 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0 600n 0 600.1n {vdd} 750n {vdd} 750.1n 0 800n 0 800.1n {vdd} 850n {vdd} 850.1n 0 900n 0 900.1n {vdd})
vcf cf_a 0 pwl(0n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 800n 0 800.1n {vdd} 900n {vdd} 900.1n 0)
vhold hold_a 0 pwl(0n {vdd} 150n {vdd} 150.1n 0 350n 0 350.1n {vdd} 450n {vdd} 450.1n 0 650n 0 650.1n {vdd} 750n {vdd} 750.1n 0 950n 0 950.1n {vdd})
vrst rst_a 0 pwl(0n {vdd} 125n {vdd} 125.1n 0 400n 0 400.1n {vdd} 425n {vdd} 425.1n 0 700n 0 700.1n {vdd} 725n {vdd} 725.1n 0)
vsmp smp_a 0 pwl(0n 0 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 425n 0 425.1n {vdd} 450n {vdd} 450.1n 0 725n 0 725.1n {vdd} 750n {vdd} 750.1n 0)
vstrobe strobe_a 0 pwl(0n 0 375n 0 375.1n {vdd} 400n {vdd} 400.1n 0 675n 0 675.1n {vdd} 700n {vdd} 700.1n 0 975n 0 975.1n {vdd})
xbsel sel_a 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbpair pair_a 0 0 vdd vdd pair sky130_fd_sc_hd__buf_2
xbcf cf_a 0 0 vdd vdd cf sky130_fd_sc_hd__buf_2
xbhold hold_a 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbrst rst_a 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbsmp smp_a 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xbstrobe strobe_a 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

.include ../spice/detector.spice
xdut vdd 0 ip in qp qn vbmux vref ibc ibs ibi sel pair cf rst hold smp strobe cmp pd detector

.control
save v(xdut.vout) v(xdut.vsample)
tran 20p 1000n 0 57p
meas tran v1 find v(xdut.vout) at=374n
meas tran s1 find v(xdut.vsample) at=374n
meas tran v2 find v(xdut.vout) at=674n
meas tran s2 find v(xdut.vsample) at=674n
meas tran v3 find v(xdut.vout) at=974n
meas tran s3 find v(xdut.vsample) at=974n

* zero of the least-squares line through the three differences, in dB of Q over I
* The comparator is left out, since its offset is the same with Q leading and lagging
let x = vector(3)*0.1 - 0.1
let y = vector(3)
let y[0] = v1 - s1
let y[1] = v2 - s2
let y[2] = v3 - s3
let slope = mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))^2)
let threshold_lead_db = mean(x) - mean(y)/slope

alterparam qsign = -1
reset
tran 20p 1000n 0 57p
meas tran v1 find v(xdut.vout) at=374n
meas tran s1 find v(xdut.vsample) at=374n
meas tran v2 find v(xdut.vout) at=674n
meas tran s2 find v(xdut.vsample) at=674n
meas tran v3 find v(xdut.vout) at=974n
meas tran s3 find v(xdut.vsample) at=974n
let x = vector(3)*0.1 - 0.1
let y = vector(3)
let y[0] = v1 - s1
let y[1] = v2 - s2
let y[2] = v3 - s3
let slope = mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))^2)
let threshold_lag_db = mean(x) - mean(y)/slope
let threshold_lead_db = tran1.threshold_lead_db
let threshold_split_db = abs(threshold_lead_db - threshold_lag_db)
print threshold_lead_db threshold_lag_db threshold_split_db
.endc
.end
