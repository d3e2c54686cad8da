mullion-iq calibration loop beside an AC reference core at 868 MHz
* The step limit avoids an exact divisor of the 50 ns clock, which stalls the cosimulation.
.param flo=868e6
.param tstop=2.25u
.param tmax=36p
.include loop.spice
.include loop_reference.spice
.control
.include loop_reference.ctl
.include loop_calibration.ctl
.include loop_reference_final.ctl
.endc
.end
