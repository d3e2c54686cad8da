.subckt detector vdd vss ip in qp qn vbmux vref ibc ibs ibi sel pair cf rst hold smp strobe cmp pd
xcomb vdd vss ibc vbmux sel pair ip in qp qn dp dn combiner
xsq vdd vss ibs rst dp dn isq pd squarer
xint vdd vss ibi vref isq vg vg rst hold cf smp vout vsample integrator
xcmp vdd vss strobe vsample vout cmp comparator

* WIRE ESTIMATES
cw_dp dp vss 8f
cw_dn dn vss 8f
cw_isq isq vss 10f
cw_vg vg vss 15f
cw_vout vout vss 20f
cw_vsample vsample vss 15f
.ends
