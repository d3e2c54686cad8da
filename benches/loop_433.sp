mullion-iq calibration loop at 433 MHz
* The step limit avoids an exact divisor of the 50 ns clock, which stalls the cosimulation.
.param flo=433e6
.param tstop=2.25u
.param tmax=72p
.include loop.spice
.control
.include loop_calibration.ctl
.endc
.end
