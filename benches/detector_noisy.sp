mullion-iq detector with injected noise, three decisions at 868 MHz from power-up

* NOISE
* Two seeded Gaussian sources, each held for 1 ns, so their density is flat to 500 MHz and
* within 0.2 % to 20 MHz, far past the band of the four 50 ns slots. Their size is the larger
* term of the .noise estimate at ss, -40 C and 125 C (note "Decision noise of the detector").
* The integrator input current gives 2.11 mV on Cf through the slot pattern at 125 C, which a
* flat density of 2 * (2.11 mV * 1 pF)^2 / 200 ns = 4.46e-23 A^2/Hz does, and the OTA, the
* comparator and the held charge give 0.94 mV at the comparator input at -40 C.
.param hold_ns=1 noise_density=4.46e-23 cmp_noise=0.94m
.param cur_sigma={sqrt(noise_density / (2 * hold_ns * 1e-9))}
.param flo=868e6 amp=0.125 up=1.011579 dn=0.988553

* I AND Q BEHIND THE FOLLOWERS
* I 0.2 dB above Q, then Q above I, then I above Q again.
vai ai 0 pwl(0 {amp*up} 650n {amp*up} 651n {amp*dn} 950n {amp*dn} 951n {amp*up})
vaq aq 0 pwl(0 {amp*dn} 650n {amp*dn} 651n {amp*up} 950n {amp*up} 951n {amp*dn})
bip sip 0 v = 0.5 + v(ai)*sin(2*pi*flo*time)
bin sin 0 v = 0.5 - v(ai)*sin(2*pi*flo*time)
bqp sqp 0 v = 0.5 + v(aq)*cos(2*pi*flo*time)
bqn sqn 0 v = 0.5 - v(aq)*cos(2*pi*flo*time)
rip sip ip 150
rin sin in 150
rqp sqp qp 150
rqn sqn qn 150
cip ip 0 150f
cin in 0 150f
cqp qp 0 150f
cqn qn 0 150f

* BIAS CELL FROM THE 10 UA REFERENCE
* pd is released 20 ns in, and the first reset slot ends 355 ns later. The sequencer gives the
* detector at least 375 ns there after the datasheet's shortest rst_n pulse (300 ns), so the first
* decision also shows the detector's power-up. The noise steps are 0.37 ns off the slot edges,
* since coinciding breakpoints stall the transient.
vdd vdd 0 {vdd}
vchip chip 0 {vdd}
iref chip ibias 10u
vpd pd_a 0 pwl(0 {vdd} 20.45n {vdd} 20.65n 0)
xbpd pd_a 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbias vdd 0 ibias pd vcm vbsf vbn vbmux vref ibc ibs ibi bias

* CONTROLS IN THE SEQUENCER TIMING
vsel sel_a 0 pwl(0n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 700n {vdd} 700.1n 0 800n 0 800.1n {vdd} 1000n {vdd} 1000.1n 0 1100n 0 1100.1n {vdd})
vpair pair_a 0 pwl(0n {vdd} 400n {vdd} 400.1n 0 450n 0 450.1n {vdd} 500n {vdd} 500.1n 0 550n 0 550.1n {vdd} 700n {vdd} 700.1n 0 750n 0 750.1n {vdd} 800n {vdd} 800.1n 0 850n 0 850.1n {vdd} 1000n {vdd} 1000.1n 0 1050n 0 1050.1n {vdd} 1100n {vdd} 1100.1n 0 1150n 0 1150.1n {vdd})
vcf cf_a 0 pwl(0n 0 450n 0 450.1n {vdd} 550n {vdd} 550.1n 0 750n 0 750.1n {vdd} 850n {vdd} 850.1n 0 1050n 0 1050.1n {vdd} 1150n {vdd} 1150.1n 0)
vhold hold_a 0 pwl(0n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 700n {vdd} 700.1n 0 900n 0 900.1n {vdd} 1000n {vdd} 1000.1n 0 1200n 0 1200.1n {vdd})
vrst rst_a 0 pwl(0n {vdd} 375n {vdd} 375.1n 0 650n 0 650.1n {vdd} 675n {vdd} 675.1n 0 950n 0 950.1n {vdd} 975n {vdd} 975.1n 0)
vsmp smp_a 0 pwl(0n 0 375n 0 375.1n {vdd} 400n {vdd} 400.1n 0 675n 0 675.1n {vdd} 700n {vdd} 700.1n 0 975n 0 975.1n {vdd} 1000n {vdd} 1000.1n 0)
vstrobe strobe_a 0 pwl(0n 0 625n 0 625.1n {vdd} 650n {vdd} 650.1n 0 925n 0 925.1n {vdd} 950n {vdd} 950.1n 0 1225n 0 1225.1n {vdd} 1250n {vdd} 1250.1n 0)
xbsel sel_a 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbpair pair_a 0 0 vdd vdd pair sky130_fd_sc_hd__buf_2
xbcf cf_a 0 0 vdd vdd cf sky130_fd_sc_hd__buf_2
xbhold hold_a 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
xbrst rst_a 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xbsmp smp_a 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2
xbstrobe strobe_a 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* DETECTOR
* The cells and wire estimates of the detector level, opened at the two points where the noise goes in.
xcomb vdd 0 ibc vbmux sel pair ip in qp qn dp dn combiner
xsq vdd 0 ibs rst dp dn isq pd squarer
xint vdd 0 ibi vref isq vg vg rst hold cf smp vout vsample integrator
xcmp vdd 0 strobe vsample vout_noisy cmp comparator
cw_dp dp 0 8f
cw_dn dn 0 8f
cw_isq isq 0 10f
cw_vg vg 0 15f
cw_vout vout 0 20f
cw_vsample vsample 0 15f

* NOISE SOURCES
* The current source is driven by a 1 V per uA copy of its own waveform, so its rms can be read.
vnoise_i noise_i 0 dc 0 trrandom(2 {hold_ns*1n} 0.37n {cur_sigma*1e6} 0)
gnoise isq 0 noise_i 0 1u
vnoise_c vout_noisy vout dc 0 trrandom(2 {hold_ns*1n} 0.37n {cmp_noise} 0)

* KLU gives the same figures to the printed digits in about 90 % of the time.
.option klu

.control
save v(vdd) v(cmp) v(vout) v(vsample) v(noise_i) v(vout_noisy)
* A step limit of 40 ps stalled ngspice on a slot edge, so keep it off the 50 ns grid
tran 20p 1250n 0 57p

* DECISIONS AND INTEGRATOR DIFFERENCE AT EACH STROBE
meas tran d1 find v(cmp) at=649n
meas tran d2 find v(cmp) at=949n
meas tran d3 find v(cmp) at=1249n
meas tran v1 find v(vout) at=624n
meas tran s1 find v(vsample) at=624n
meas tran v2 find v(vout) at=924n
meas tran s2 find v(vsample) at=924n
meas tran v3 find v(vout) at=1224n
meas tran s3 find v(vsample) at=1224n

* INJECTED RMS OVER THE SLOTS
meas tran current_rms_ua rms v(noise_i) from=400n to=1200n
let comparator_noise = v(vout_noisy) - v(vout)
meas tran comparator_rms rms comparator_noise from=400n to=1200n
let comparator_rms_mv = 1e3 * comparator_rms
let noise_flat_to_mhz = 1e3 / (2 * 1)

* cmp high means I stronger
let half = v(vdd)[0]/2
let sign_ok = (d1 gt half) and (d2 lt half) and (d3 gt half)
let i_first_mv = 1000*(v1 - s1)
let q_later_mv = 1000*(v2 - s2)
let i_later_mv = 1000*(v3 - s3)

* margin: the least of the three decisions' differences in the right direction
let margin_mv = -i_first_mv
if q_later_mv lt margin_mv
  let margin_mv = q_later_mv
end
if -i_later_mv lt margin_mv
  let margin_mv = -i_later_mv
end
print sign_ok margin_mv i_first_mv q_later_mv i_later_mv current_rms_ua comparator_rms_mv noise_flat_to_mhz
.endc
.end
