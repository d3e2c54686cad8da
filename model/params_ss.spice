* Model parameters at ss, written by benches/model.py (make model-params) from block benches
.param ci_n = 5.641218e-13
.param ci_p = 5.641218e-13
.param cin_n = 4.674564e-12
.param cin_p = 4.674564e-12
.param cpar_a_n = 1.287590e-13
.param cpar_a_p = 1.287590e-13
.param cpar_aq_n = 2.296600e-14
.param cpar_aq_p = 2.296600e-14
.param cpar_i_n = 9.539159e-14
.param cpar_i_p = 9.539159e-14
.param cpar_q_n = 6.394004e-14
.param cpar_q_p = 6.394004e-14
.param cq_n = 5.641218e-13
.param cq_p = 5.641218e-13
.param det_gain = 5.634114e+00
.param det_residual = -3.203000e-04
.param det_tau = 5.000000e-08
.param det_vwidth = 1.000000e-03
.param gbias_n = 9.339490e-05
.param gbias_p = 9.339490e-05
.param ibase_n_g = 6.844740e-04
.param ibase_p_g = 6.844740e-04
.param ileg_n0_cfar = 3.674336e-16
.param ileg_n0_cnear = 1.167263e-15
.param ileg_n0_coff = 5.984595e-16
.param ileg_n0_cx = 4.485661e-14
.param ileg_n0_r = 1.607167e+04
.param ileg_n0_ron = 6.906841e+02
.param ileg_n1_cfar = 1.837231e-16
.param ileg_n1_cnear = 2.249481e-15
.param ileg_n1_coff = 6.237652e-16
.param ileg_n1_cx = 4.074713e-14
.param ileg_n1_r = 8.035291e+03
.param ileg_n1_ron = 3.255463e+02
.param ileg_n2_cfar = 3.674444e-16
.param ileg_n2_cnear = 4.324464e-15
.param ileg_n2_coff = 1.385167e-15
.param ileg_n2_cx = 4.786557e-14
.param ileg_n2_r = 4.017662e+03
.param ileg_n2_ron = 1.619391e+02
.param ileg_n3_cfar = 7.348906e-16
.param ileg_n3_cnear = 8.332295e-15
.param ileg_n3_coff = 2.179810e-15
.param ileg_n3_cx = 5.506846e-14
.param ileg_n3_r = 2.008831e+03
.param ileg_n3_ron = 8.049456e+01
.param ileg_n4_cfar = 1.469779e-15
.param ileg_n4_cnear = 1.635458e-14
.param ileg_n4_coff = 3.764567e-15
.param ileg_n4_cx = 6.405124e-14
.param ileg_n4_r = 1.004414e+03
.param ileg_n4_ron = 4.019567e+01
.param ileg_n5_cfar = 2.939562e-15
.param ileg_n5_cnear = 3.244113e-14
.param ileg_n5_coff = 7.240309e-15
.param ileg_n5_cx = 8.082663e-14
.param ileg_n5_r = 5.022072e+02
.param ileg_n5_ron = 2.008496e+01
.param ileg_nh_cfar = 7.344854e-16
.param ileg_nh_cnear = 6.910012e-16
.param ileg_nh_coff = 7.840115e-16
.param ileg_nh_cx = 2.706666e-14
.param ileg_nh_r = 3.218083e+04
.param ileg_nh_ron = 1.364852e+03
.param ileg_p0_cfar = 3.674336e-16
.param ileg_p0_cnear = 1.167263e-15
.param ileg_p0_coff = 5.984595e-16
.param ileg_p0_cx = 4.485661e-14
.param ileg_p0_r = 1.607167e+04
.param ileg_p0_ron = 6.906841e+02
.param ileg_p1_cfar = 1.837231e-16
.param ileg_p1_cnear = 2.249481e-15
.param ileg_p1_coff = 6.237652e-16
.param ileg_p1_cx = 4.074713e-14
.param ileg_p1_r = 8.035291e+03
.param ileg_p1_ron = 3.255463e+02
.param ileg_p2_cfar = 3.674444e-16
.param ileg_p2_cnear = 4.324464e-15
.param ileg_p2_coff = 1.385167e-15
.param ileg_p2_cx = 4.786557e-14
.param ileg_p2_r = 4.017662e+03
.param ileg_p2_ron = 1.619391e+02
.param ileg_p3_cfar = 7.348906e-16
.param ileg_p3_cnear = 8.332295e-15
.param ileg_p3_coff = 2.179810e-15
.param ileg_p3_cx = 5.506846e-14
.param ileg_p3_r = 2.008831e+03
.param ileg_p3_ron = 8.049456e+01
.param ileg_p4_cfar = 1.469779e-15
.param ileg_p4_cnear = 1.635458e-14
.param ileg_p4_coff = 3.764567e-15
.param ileg_p4_cx = 6.405124e-14
.param ileg_p4_r = 1.004414e+03
.param ileg_p4_ron = 4.019567e+01
.param ileg_p5_cfar = 2.939562e-15
.param ileg_p5_cnear = 3.244113e-14
.param ileg_p5_coff = 7.240309e-15
.param ileg_p5_cx = 8.082663e-14
.param ileg_p5_r = 5.022072e+02
.param ileg_p5_ron = 2.008496e+01
.param ileg_ph_cfar = 7.344854e-16
.param ileg_ph_cnear = 6.910012e-16
.param ileg_ph_coff = 7.840115e-16
.param ileg_ph_cx = 2.706666e-14
.param ileg_ph_r = 3.218083e+04
.param ileg_ph_ron = 1.364852e+03
.param qbase_n_g = 6.844740e-04
.param qbase_p_g = 6.844740e-04
.param qleg_n0_cfar = 3.674336e-16
.param qleg_n0_cnear = 1.167263e-15
.param qleg_n0_coff = 1.279947e-17
.param qleg_n0_cx = 3.721840e-14
.param qleg_n0_r = 1.607167e+04
.param qleg_n0_ron = 6.906841e+02
.param qleg_n1_cfar = 1.837231e-16
.param qleg_n1_cnear = 2.249481e-15
.param qleg_n1_coff = 5.595525e-17
.param qleg_n1_cx = 3.426892e-14
.param qleg_n1_r = 8.035291e+03
.param qleg_n1_ron = 3.255463e+02
.param qleg_n2_cfar = 3.674444e-16
.param qleg_n2_cnear = 4.324464e-15
.param qleg_n2_coff = 1.991674e-16
.param qleg_n2_cx = 5.376112e-14
.param qleg_n2_r = 4.017662e+03
.param qleg_n2_ron = 1.619391e+02
.param qleg_n3_cfar = 7.348906e-16
.param qleg_n3_cnear = 8.332295e-15
.param qleg_n3_coff = 5.445904e-16
.param qleg_n3_cx = 6.035304e-14
.param qleg_n3_r = 2.008831e+03
.param qleg_n3_ron = 8.049456e+01
.param qleg_n4_cfar = 1.469779e-15
.param qleg_n4_cnear = 1.635458e-14
.param qleg_n4_coff = 1.244177e-15
.param qleg_n4_cx = 7.061819e-14
.param qleg_n4_r = 1.004414e+03
.param qleg_n4_ron = 4.019567e+01
.param qleg_n5_cfar = 2.939562e-15
.param qleg_n5_cnear = 3.244113e-14
.param qleg_n5_coff = 2.622279e-15
.param qleg_n5_cx = 9.510758e-14
.param qleg_n5_r = 5.022072e+02
.param qleg_n5_ron = 2.008496e+01
.param qleg_nh_cfar = 7.344854e-16
.param qleg_nh_cnear = 6.910012e-16
.param qleg_nh_coff = 3.761466e-18
.param qleg_nh_cx = 4.401724e-14
.param qleg_nh_r = 3.218083e+04
.param qleg_nh_ron = 1.364852e+03
.param qleg_p0_cfar = 3.674336e-16
.param qleg_p0_cnear = 2.470673e-15
.param qleg_p0_coff = 1.279947e-17
.param qleg_p0_cx = 3.721866e-14
.param qleg_p0_r = 1.607167e+04
.param qleg_p0_ron = 6.906841e+02
.param qleg_p1_cfar = 1.837231e-16
.param qleg_p1_cnear = 4.018907e-15
.param qleg_p1_coff = 5.595525e-17
.param qleg_p1_cx = 3.426991e-14
.param qleg_p1_r = 8.035291e+03
.param qleg_p1_ron = 3.255463e+02
.param qleg_p2_cfar = 3.674444e-16
.param qleg_p2_cnear = 7.277279e-15
.param qleg_p2_coff = 1.991674e-16
.param qleg_p2_cx = 5.376330e-14
.param qleg_p2_r = 4.017662e+03
.param qleg_p2_ron = 1.619391e+02
.param qleg_p3_cfar = 7.348906e-16
.param qleg_p3_cnear = 1.221833e-14
.param qleg_p3_coff = 5.445904e-16
.param qleg_p3_cx = 6.035874e-14
.param qleg_p3_r = 2.008831e+03
.param qleg_p3_ron = 8.049456e+01
.param qleg_p4_cfar = 1.469779e-15
.param qleg_p4_cnear = 2.359196e-14
.param qleg_p4_coff = 1.244177e-15
.param qleg_p4_cx = 7.062982e-14
.param qleg_p4_r = 1.004414e+03
.param qleg_p4_ron = 4.019567e+01
.param qleg_p5_cfar = 2.939562e-15
.param qleg_p5_cnear = 4.514112e-14
.param qleg_p5_coff = 2.622279e-15
.param qleg_p5_cx = 9.513103e-14
.param qleg_p5_r = 5.022072e+02
.param qleg_p5_ron = 2.008496e+01
.param qleg_ph_cfar = 7.344854e-16
.param qleg_ph_cnear = 1.907506e-15
.param qleg_ph_coff = 3.761466e-18
.param qleg_ph_cx = 4.401738e-14
.param qleg_ph_r = 3.218083e+04
.param qleg_ph_ron = 1.364852e+03
.param sf_gain = 8.401952e-01
.param sf_gbias = 5.607353e-06
.param sf_in_cc = 5.869474e-13
.param sf_in_cg = 5.537271e-14
.param sf_in_cout = 1.115297e-13
.param sf_ip_cc = 5.869474e-13
.param sf_ip_cg = 5.537271e-14
.param sf_ip_cout = 1.115297e-13
.param sf_qn_cc = 5.868978e-13
.param sf_qn_cg = 6.552757e-14
.param sf_qn_cout = 1.110712e-13
.param sf_qp_cc = 5.868978e-13
.param sf_qp_cg = 6.552757e-14
.param sf_qp_cout = 1.110712e-13
.param sf_rout = 1.275198e+02
.param sf_vg0 = 1.400210e+00
.param sf_vout0 = 4.438020e-01
.param vcm = 2.045080e-01
.param vwidth_bit = 5.000000e-02
