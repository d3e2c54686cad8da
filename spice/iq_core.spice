.subckt iq_core vdd vss vcm vbsf vbn lo_p lo_n ip in qp qn t0 t1 t2 t3 t4 t5 half
xnetwork vdd vss vcm lo_p lo_n i_p i_n q_p q_n t0 t1 t2 t3 t4 t5 half rccr_network
xbuffer_i vdd vss vbsf vbn i_p i_n ip in sf_buffer
xbuffer_q vdd vss vbsf vbn q_p q_n qp qn sf_buffer

.ends
