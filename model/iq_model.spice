.subckt iq_core_model lo_p lo_n ip in qp qn t0 t1 t2 t3 t4 t5 half

* INPUT COUPLING AND BIAS
ncin_p lo_p a_p m_cin_p
nbias_p a_p 0 m_bias_p
npar_a_p a_p 0 m_par_a_p
.model m_cin_p model_branch c={cin_p}
.model m_bias_p model_branch g={gbias_p} v0={vcm}
.model m_par_a_p model_branch c={cpar_a_p}
ncin_n lo_n a_n m_cin_n
nbias_n a_n 0 m_bias_n
npar_a_n a_n 0 m_par_a_n
.model m_cin_n model_branch c={cin_n}
.model m_bias_n model_branch g={gbias_n} v0={vcm}
.model m_par_a_n model_branch c={cpar_a_n}

* I BANK, P SIDE
nibase_p a_p i_p m_ibase_p
.model m_ibase_p model_branch g={ibase_p_g}
nileg_p0 a_p i_p t0 m_ileg_p0
.model m_ileg_p0 trim_leg r={ileg_p0_r} ron={ileg_p0_ron} cx={ileg_p0_cx} cnear={ileg_p0_cnear} cfar={ileg_p0_cfar} coff={ileg_p0_coff} vdd={vdd} vwidth={vwidth_bit}
nileg_p1 a_p i_p t1 m_ileg_p1
.model m_ileg_p1 trim_leg r={ileg_p1_r} ron={ileg_p1_ron} cx={ileg_p1_cx} cnear={ileg_p1_cnear} cfar={ileg_p1_cfar} coff={ileg_p1_coff} vdd={vdd} vwidth={vwidth_bit}
nileg_p2 a_p i_p t2 m_ileg_p2
.model m_ileg_p2 trim_leg r={ileg_p2_r} ron={ileg_p2_ron} cx={ileg_p2_cx} cnear={ileg_p2_cnear} cfar={ileg_p2_cfar} coff={ileg_p2_coff} vdd={vdd} vwidth={vwidth_bit}
nileg_p3 a_p i_p t3 m_ileg_p3
.model m_ileg_p3 trim_leg r={ileg_p3_r} ron={ileg_p3_ron} cx={ileg_p3_cx} cnear={ileg_p3_cnear} cfar={ileg_p3_cfar} coff={ileg_p3_coff} vdd={vdd} vwidth={vwidth_bit}
nileg_p4 a_p i_p t4 m_ileg_p4
.model m_ileg_p4 trim_leg r={ileg_p4_r} ron={ileg_p4_ron} cx={ileg_p4_cx} cnear={ileg_p4_cnear} cfar={ileg_p4_cfar} coff={ileg_p4_coff} vdd={vdd} vwidth={vwidth_bit}
nileg_p5 a_p i_p t5 m_ileg_p5
.model m_ileg_p5 trim_leg r={ileg_p5_r} ron={ileg_p5_ron} cx={ileg_p5_cx} cnear={ileg_p5_cnear} cfar={ileg_p5_cfar} coff={ileg_p5_coff} vdd={vdd} vwidth={vwidth_bit}
nileg_ph a_p i_p half m_ileg_ph
.model m_ileg_ph trim_leg r={ileg_ph_r} ron={ileg_ph_ron} cx={ileg_ph_cx} cnear={ileg_ph_cnear} cfar={ileg_ph_cfar} coff={ileg_ph_coff} vdd={vdd} vwidth={vwidth_bit}
nci_p i_p 0 m_ci_p
npar_i_p i_p 0 m_par_i_p
.model m_ci_p model_branch c={ci_p}
.model m_par_i_p model_branch c={cpar_i_p}

* I BANK, N SIDE
nibase_n a_n i_n m_ibase_n
.model m_ibase_n model_branch g={ibase_n_g}
nileg_n0 a_n i_n t0 m_ileg_n0
.model m_ileg_n0 trim_leg r={ileg_n0_r} ron={ileg_n0_ron} cx={ileg_n0_cx} cnear={ileg_n0_cnear} cfar={ileg_n0_cfar} coff={ileg_n0_coff} vdd={vdd} vwidth={vwidth_bit}
nileg_n1 a_n i_n t1 m_ileg_n1
.model m_ileg_n1 trim_leg r={ileg_n1_r} ron={ileg_n1_ron} cx={ileg_n1_cx} cnear={ileg_n1_cnear} cfar={ileg_n1_cfar} coff={ileg_n1_coff} vdd={vdd} vwidth={vwidth_bit}
nileg_n2 a_n i_n t2 m_ileg_n2
.model m_ileg_n2 trim_leg r={ileg_n2_r} ron={ileg_n2_ron} cx={ileg_n2_cx} cnear={ileg_n2_cnear} cfar={ileg_n2_cfar} coff={ileg_n2_coff} vdd={vdd} vwidth={vwidth_bit}
nileg_n3 a_n i_n t3 m_ileg_n3
.model m_ileg_n3 trim_leg r={ileg_n3_r} ron={ileg_n3_ron} cx={ileg_n3_cx} cnear={ileg_n3_cnear} cfar={ileg_n3_cfar} coff={ileg_n3_coff} vdd={vdd} vwidth={vwidth_bit}
nileg_n4 a_n i_n t4 m_ileg_n4
.model m_ileg_n4 trim_leg r={ileg_n4_r} ron={ileg_n4_ron} cx={ileg_n4_cx} cnear={ileg_n4_cnear} cfar={ileg_n4_cfar} coff={ileg_n4_coff} vdd={vdd} vwidth={vwidth_bit}
nileg_n5 a_n i_n t5 m_ileg_n5
.model m_ileg_n5 trim_leg r={ileg_n5_r} ron={ileg_n5_ron} cx={ileg_n5_cx} cnear={ileg_n5_cnear} cfar={ileg_n5_cfar} coff={ileg_n5_coff} vdd={vdd} vwidth={vwidth_bit}
nileg_nh a_n i_n half m_ileg_nh
.model m_ileg_nh trim_leg r={ileg_nh_r} ron={ileg_nh_ron} cx={ileg_nh_cx} cnear={ileg_nh_cnear} cfar={ileg_nh_cfar} coff={ileg_nh_coff} vdd={vdd} vwidth={vwidth_bit}
nci_n i_n 0 m_ci_n
npar_i_n i_n 0 m_par_i_n
.model m_ci_n model_branch c={ci_n}
.model m_par_i_n model_branch c={cpar_i_n}

* Q BRANCH
ncq_p a_p q_p m_cq_p
npar_aq_p a_p q_p m_par_aq_p
nqbase_p q_p 0 m_qbase_p
npar_q_p q_p 0 m_par_q_p
.model m_cq_p model_branch c={cq_p}
.model m_par_aq_p model_branch c={cpar_aq_p}
.model m_qbase_p model_branch g={qbase_p_g} v0={vcm}
.model m_par_q_p model_branch c={cpar_q_p}
ncq_n a_n q_n m_cq_n
npar_aq_n a_n q_n m_par_aq_n
nqbase_n q_n 0 m_qbase_n
npar_q_n q_n 0 m_par_q_n
.model m_cq_n model_branch c={cq_n}
.model m_par_aq_n model_branch c={cpar_aq_n}
.model m_qbase_n model_branch g={qbase_n_g} v0={vcm}
.model m_par_q_n model_branch c={cpar_q_n}

* Q BANK
* Each leg is two halves whose switches meet at the leg's midpoint, the virtual ground.
nqleg_p0 qmid_0 q_p t0 m_qleg_p0
.model m_qleg_p0 trim_leg r={qleg_p0_r} ron={qleg_p0_ron} cx={qleg_p0_cx} cnear={qleg_p0_cnear} cfar={qleg_p0_cfar} coff={qleg_p0_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_n0 qmid_0 q_n t0 m_qleg_n0
.model m_qleg_n0 trim_leg r={qleg_n0_r} ron={qleg_n0_ron} cx={qleg_n0_cx} cnear={qleg_n0_cnear} cfar={qleg_n0_cfar} coff={qleg_n0_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_p1 qmid_1 q_p t1 m_qleg_p1
.model m_qleg_p1 trim_leg r={qleg_p1_r} ron={qleg_p1_ron} cx={qleg_p1_cx} cnear={qleg_p1_cnear} cfar={qleg_p1_cfar} coff={qleg_p1_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_n1 qmid_1 q_n t1 m_qleg_n1
.model m_qleg_n1 trim_leg r={qleg_n1_r} ron={qleg_n1_ron} cx={qleg_n1_cx} cnear={qleg_n1_cnear} cfar={qleg_n1_cfar} coff={qleg_n1_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_p2 qmid_2 q_p t2 m_qleg_p2
.model m_qleg_p2 trim_leg r={qleg_p2_r} ron={qleg_p2_ron} cx={qleg_p2_cx} cnear={qleg_p2_cnear} cfar={qleg_p2_cfar} coff={qleg_p2_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_n2 qmid_2 q_n t2 m_qleg_n2
.model m_qleg_n2 trim_leg r={qleg_n2_r} ron={qleg_n2_ron} cx={qleg_n2_cx} cnear={qleg_n2_cnear} cfar={qleg_n2_cfar} coff={qleg_n2_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_p3 qmid_3 q_p t3 m_qleg_p3
.model m_qleg_p3 trim_leg r={qleg_p3_r} ron={qleg_p3_ron} cx={qleg_p3_cx} cnear={qleg_p3_cnear} cfar={qleg_p3_cfar} coff={qleg_p3_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_n3 qmid_3 q_n t3 m_qleg_n3
.model m_qleg_n3 trim_leg r={qleg_n3_r} ron={qleg_n3_ron} cx={qleg_n3_cx} cnear={qleg_n3_cnear} cfar={qleg_n3_cfar} coff={qleg_n3_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_p4 qmid_4 q_p t4 m_qleg_p4
.model m_qleg_p4 trim_leg r={qleg_p4_r} ron={qleg_p4_ron} cx={qleg_p4_cx} cnear={qleg_p4_cnear} cfar={qleg_p4_cfar} coff={qleg_p4_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_n4 qmid_4 q_n t4 m_qleg_n4
.model m_qleg_n4 trim_leg r={qleg_n4_r} ron={qleg_n4_ron} cx={qleg_n4_cx} cnear={qleg_n4_cnear} cfar={qleg_n4_cfar} coff={qleg_n4_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_p5 qmid_5 q_p t5 m_qleg_p5
.model m_qleg_p5 trim_leg r={qleg_p5_r} ron={qleg_p5_ron} cx={qleg_p5_cx} cnear={qleg_p5_cnear} cfar={qleg_p5_cfar} coff={qleg_p5_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_n5 qmid_5 q_n t5 m_qleg_n5
.model m_qleg_n5 trim_leg r={qleg_n5_r} ron={qleg_n5_ron} cx={qleg_n5_cx} cnear={qleg_n5_cnear} cfar={qleg_n5_cfar} coff={qleg_n5_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_ph qmid_h q_p half m_qleg_ph
.model m_qleg_ph trim_leg r={qleg_ph_r} ron={qleg_ph_ron} cx={qleg_ph_cx} cnear={qleg_ph_cnear} cfar={qleg_ph_cfar} coff={qleg_ph_coff} vdd={vdd} vwidth={vwidth_bit}
nqleg_nh qmid_h q_n half m_qleg_nh
.model m_qleg_nh trim_leg r={qleg_nh_r} ron={qleg_nh_ron} cx={qleg_nh_cx} cnear={qleg_nh_cnear} cfar={qleg_nh_cfar} coff={qleg_nh_coff} vdd={vdd} vwidth={vwidth_bit}

* BUFFERS
nsf_ip i_p ip m_sf_ip
.model m_sf_ip sf_follower cc={sf_ip_cc} cg={sf_ip_cg} cout={sf_ip_cout} gbias={sf_gbias} vg0={sf_vg0} gain={sf_gain} vout0={sf_vout0} rout={sf_rout}
nsf_in i_n in m_sf_in
.model m_sf_in sf_follower cc={sf_in_cc} cg={sf_in_cg} cout={sf_in_cout} gbias={sf_gbias} vg0={sf_vg0} gain={sf_gain} vout0={sf_vout0} rout={sf_rout}
nsf_qp q_p qp m_sf_qp
.model m_sf_qp sf_follower cc={sf_qp_cc} cg={sf_qp_cg} cout={sf_qp_cout} gbias={sf_gbias} vg0={sf_vg0} gain={sf_gain} vout0={sf_vout0} rout={sf_rout}
nsf_qn q_n qn m_sf_qn
.model m_sf_qn sf_follower cc={sf_qn_cc} cg={sf_qn_cg} cout={sf_qn_cout} gbias={sf_gbias} vg0={sf_vg0} gain={sf_gain} vout0={sf_vout0} rout={sf_rout}
.ends iq_core_model

.subckt detector_model ip in qp qn cmp
ndetector ip in qp qn cmp m_detector
.model m_detector power_detector gain={det_gain} residual={det_residual} tau={det_tau} vwidth={det_vwidth} vdd={vdd}
.ends detector_model
