* Trim-code lines of the core: t0 to t5 low and half high, each through 500 ohm.
* set_code.ctl sets vt0 to vt5 to the bits of a code.
* 500 ohm stands for the output of the sequencer's buf_4.
vt0 t0_s 0 0
vt1 t1_s 0 0
vt2 t2_s 0 0
vt3 t3_s 0 0
vt4 t4_s 0 0
vt5 t5_s 0 0
vhalf half_s 0 {vdd}
rt0 t0_s t0 500
rt1 t1_s t1 500
rt2 t2_s t2 500
rt3 t3_s t3 500
rt4 t4_s t4 500
rt5 t5_s t5 500
rhalf half_s half 500
