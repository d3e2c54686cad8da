mullion-iq detector, four decisions at 868 MHz

.param flo=868e6 amp=0.125 up=1.011579 dn=0.988553

* I AND Q BEHIND THE FOLLOWERS
* Amplitudes per side: Q 0.2 dB above I, then I above Q, then Q above I again, then equal.
* Each sign is decided once in a later decision, and Q also in the first one after reset.
vai ai 0 pwl(0 {amp*dn} 400n {amp*dn} 401n {amp*up} 700n {amp*up} 701n {amp*dn} 1000n {amp*dn} 1001n {amp})
vaq aq 0 pwl(0 {amp*up} 400n {amp*up} 401n {amp*dn} 700n {amp*dn} 701n {amp*up} 1000n {amp*up} 1001n {amp})
bip sip 0 v = 0.5 + v(ai)*sin(2*pi*flo*time)
bin sin 0 v = 0.5 - v(ai)*sin(2*pi*flo*time)
bqp sqp 0 v = 0.5 + v(aq)*cos(2*pi*flo*time)
bqn sqn 0 v = 0.5 - v(aq)*cos(2*pi*flo*time)
rip sip ip 150
rin sin in 150
rqp sqp qp 150
rqn sqn qn 150
* mixer gate stand-in
cip ip 0 150f
cin in 0 150f
cqp qp 0 150f
cqn qn 0 150f

* BIAS CELL FROM THE 10 UA REFERENCE
* pd comes from the sequencer, low while it calibrates.
vdd vdd 0 {vdd}
vchip chip 0 {vdd}
iref chip ibias 10u
vpd pd_a 0 0
xbpd pd_a 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbias vdd 0 ibias pd vcm vbsf vbn vbmux vref ibc ibs ibi bias

* CONTROLS IN THE SEQUENCER TIMING
vsel sel_a 0 pwl(0n {vdd} 150n {vdd} 150.1n 0 250n 0 250.1n {vdd} 450n {vdd} 450.1n 0 550n 0 550.1n {vdd} 750n {vdd} 750.1n 0 850n 0 850.1n {vdd} 1050n {vdd} 1050.1n 0 1150n 0 1150.1n {vdd})
vpair pair_a 0 pwl(0n {vdd} 150n {vdd} 150.1n 0 200n 0 200.1n {vdd} 250n {vdd} 250.1n 0 300n 0 300.1n {vdd} 450n {vdd} 450.1n 0 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0 600n 0 600.1n {vdd} 750n {vdd} 750.1n 0 800n 0 800.1n {vdd} 850n {vdd} 850.1n 0 900n 0 900.1n {vdd} 1050n {vdd} 1050.1n 0 1100n 0 1100.1n {vdd} 1150n {vdd} 1150.1n 0 1200n 0 1200.1n {vdd})
vcf cf_a 0 pwl(0n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0 800n 0 800.1n {vdd} 900n {vdd} 900.1n 0 1100n 0 1100.1n {vdd} 1200n {vdd} 1200.1n 0)
vhold hold_a 0 pwl(0n {vdd} 150n {vdd} 150.1n 0 350n 0 350.1n {vdd} 450n {vdd} 450.1n 0 650n 0 650.1n {vdd} 750n {vdd} 750.1n 0 950n 0 950.1n {vdd} 1050n {vdd} 1050.1n 0 1250n 0 1250.1n {vdd})
vrst rst_a 0 pwl(0n {vdd} 125n {vdd} 125.1n 0 400n 0 400.1n {vdd} 425n {vdd} 425.1n 0 700n 0 700.1n {vdd} 725n {vdd} 725.1n 0 1000n 0 1000.1n {vdd} 1025n {vdd} 1025.1n 0)
vsmp smp_a 0 pwl(0n 0 125n 0 125.1n {vdd} 150n {vdd} 150.1n 0 425n 0 425.1n {vdd} 450n {vdd} 450.1n 0 725n 0 725.1n {vdd} 750n {vdd} 750.1n 0 1025n 0 1025.1n {vdd} 1050n {vdd} 1050.1n 0)
vstrobe strobe_a 0 pwl(0n 0 375n 0 375.1n {vdd} 400n {vdd} 400.1n 0 675n 0 675.1n {vdd} 700n {vdd} 700.1n 0 975n 0 975.1n {vdd} 1000n {vdd} 1000.1n 0 1275n 0 1275.1n {vdd} 1300n {vdd} 1300.1n 0)
xbsel sel_a 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbpair pair_a 0 0 vdd vdd pair sky130_fd_sc_hd__buf_2
xbcf cf_a 0 0 vdd vdd cf sky130_fd_sc_hd__buf_2
xbhold hold_a 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbrst rst_a 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbsmp smp_a 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xbstrobe strobe_a 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

.include ../spice/detector.spice
xdut vdd 0 ip in qp qn vbmux vref ibc ibs ibi sel pair cf rst hold smp strobe cmp pd detector

* KLU gives the same figures to the printed digits in about 90 % of the time.
.option klu

.control
save v(vdd) v(cmp) v(xdut.vout) v(xdut.vsample)
* A step limit of 40 ps stalled ngspice on a slot edge, so keep it off the 50 ns grid
tran 20p 1300n 0 57p

* DECISIONS AND INTEGRATOR DIFFERENCE AT EACH STROBE
meas tran d1 find v(cmp) at=399n
meas tran d2 find v(cmp) at=699n
meas tran d3 find v(cmp) at=999n
meas tran d4 find v(cmp) at=1299n
meas tran v1 find v(xdut.vout) at=374n
meas tran s1 find v(xdut.vsample) at=374n
meas tran v2 find v(xdut.vout) at=674n
meas tran s2 find v(xdut.vsample) at=674n
meas tran v3 find v(xdut.vout) at=974n
meas tran s3 find v(xdut.vsample) at=974n
meas tran v4 find v(xdut.vout) at=1274n
meas tran s4 find v(xdut.vsample) at=1274n

* cmp high means I stronger
let half = v(vdd)[0]/2
let sign_ok = (d1 lt half) and (d2 gt half) and (d3 lt half)
let q_first_mv = 1000*(v1 - s1)
let i_later_mv = 1000*(v2 - s2)
let q_later_mv = 1000*(v3 - s3)
let residual_mv = 1000*(v4 - s4)

* margin: the least of the three decisions' differences in the right direction
let margin_mv = q_first_mv
if -i_later_mv lt margin_mv
  let margin_mv = -i_later_mv
end
if q_later_mv lt margin_mv
  let margin_mv = q_later_mv
end
print sign_ok margin_mv q_first_mv i_later_mv q_later_mv residual_mv
.endc
.end
