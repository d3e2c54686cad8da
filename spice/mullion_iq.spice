* mullion_iq top level
.include iq_core.spice
.include detector.spice
.include sequencer.spice

.subckt mullion_iq vdd vss ibias lo_p lo_n ip in qp qn clk rst_n done t0 t1 t2 t3 t4 t5
xbias vdd vss ibias pd vcm vbsf vbn vbmux vref ibc ibs ibi bias
xcore vdd vss vcm vbsf vbn lo_p lo_n ip in qp qn t0 t1 t2 t3 t4 t5 half iq_core
xdetector vdd vss ip in qp qn vbmux vref ibc ibs ibi sel pair cf rst hold smp strobe cmp pd detector
xsequencer vdd vss clk rst_n cmp t0 t1 t2 t3 t4 t5 half sel pair cf rst hold smp strobe pd done sequencer

* CORE WIRES
* LO feed about 150 um of metal 3 per side, buffer outputs to the mixer about 200 um each.
cw_lo_p lo_p vss 15f
cw_lo_n lo_n vss 15f
cw_ip ip vss 20f
cw_in in vss 20f
cw_qp qp vss 20f
cw_qn qn vss 20f

* BIAS WIRES
* The bias nets run the length of the core and detector, about 300 um of metal 2 each.
cw_vcm vcm vss 20f
cw_vbsf vbsf vss 20f
cw_vbn vbn vss 20f
cw_vbmux vbmux vss 20f
cw_vref vref vss 20f
.ends
