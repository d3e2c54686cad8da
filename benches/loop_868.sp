mullion-iq calibration loop at 868 MHz
* The step limit avoids an exact divisor of the 50 ns clock, which stalls the cosimulation.
.param flo=868e6
.param tstop=2.25u
.param tmax=36p
.include loop.spice
.control
.include loop_calibration.ctl
.endc
.end
