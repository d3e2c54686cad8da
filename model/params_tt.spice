* Model parameters at tt, written by benches/model.py (make model-params) from block benches
.param ci_n = 4.999115e-13
.param ci_p = 4.999115e-13
.param cin_n = 4.176618e-12
.param cin_p = 4.176618e-12
.param cpar_a_n = 1.284740e-13
.param cpar_a_p = 1.284740e-13
.param cpar_aq_n = 2.296600e-14
.param cpar_aq_p = 2.296600e-14
.param cpar_i_n = 9.515100e-14
.param cpar_i_p = 9.515100e-14
.param cpar_q_n = 6.369945e-14
.param cpar_q_p = 6.369945e-14
.param cq_n = 4.999115e-13
.param cq_p = 4.999115e-13
.param det_gain = 7.402710e+00
.param det_residual = 1.532700e-03
.param det_tau = 5.000000e-08
.param det_vwidth = 1.000000e-03
.param gbias_n = 1.001260e-04
.param gbias_p = 1.001260e-04
.param ibase_n_g = 7.342970e-04
.param ibase_p_g = 7.342970e-04
.param ileg_n0_cfar = 2.986983e-16
.param ileg_n0_cnear = 1.090666e-15
.param ileg_n0_coff = 5.959370e-16
.param ileg_n0_cx = 4.470305e-14
.param ileg_n0_r = 1.498082e+04
.param ileg_n0_ron = 6.141224e+02
.param ileg_n1_cfar = 1.493515e-16
.param ileg_n1_cnear = 2.099358e-15
.param ileg_n1_coff = 6.194092e-16
.param ileg_n1_cx = 4.054111e-14
.param ileg_n1_r = 7.490132e+03
.param ileg_n1_ron = 2.976332e+02
.param ileg_n2_cfar = 2.987034e-16
.param ileg_n2_cnear = 4.001095e-15
.param ileg_n2_coff = 1.388008e-15
.param ileg_n2_cx = 4.743376e-14
.param ileg_n2_r = 3.745066e+03
.param ileg_n2_ron = 1.487996e+02
.param ileg_n3_cfar = 5.974068e-16
.param ileg_n3_cnear = 7.648669e-15
.param ileg_n3_coff = 2.206555e-15
.param ileg_n3_cx = 5.416580e-14
.param ileg_n3_r = 1.872533e+03
.param ileg_n3_ron = 7.344732e+01
.param ileg_n4_cfar = 1.194812e-15
.param ileg_n4_cnear = 1.495103e-14
.param ileg_n4_coff = 3.836209e-15
.param ileg_n4_cx = 6.221617e-14
.param ileg_n4_r = 9.362682e+02
.param ileg_n4_ron = 3.671854e+01
.param ileg_n5_cfar = 2.389616e-15
.param ileg_n5_cnear = 2.962015e-14
.param ileg_n5_coff = 7.390498e-15
.param ileg_n5_cx = 7.714799e-14
.param ileg_n5_r = 4.681341e+02
.param ileg_n5_ron = 1.835785e+01
.param ileg_nh_cfar = 5.972179e-16
.param ileg_nh_cnear = 6.447011e-16
.param ileg_nh_coff = 7.828310e-16
.param ileg_nh_cx = 2.687937e-14
.param ileg_nh_r = 2.998177e+04
.param ileg_nh_ron = 1.166879e+03
.param ileg_p0_cfar = 2.986983e-16
.param ileg_p0_cnear = 1.090666e-15
.param ileg_p0_coff = 5.959370e-16
.param ileg_p0_cx = 4.470305e-14
.param ileg_p0_r = 1.498082e+04
.param ileg_p0_ron = 6.141224e+02
.param ileg_p1_cfar = 1.493515e-16
.param ileg_p1_cnear = 2.099358e-15
.param ileg_p1_coff = 6.194092e-16
.param ileg_p1_cx = 4.054111e-14
.param ileg_p1_r = 7.490132e+03
.param ileg_p1_ron = 2.976332e+02
.param ileg_p2_cfar = 2.987034e-16
.param ileg_p2_cnear = 4.001095e-15
.param ileg_p2_coff = 1.388008e-15
.param ileg_p2_cx = 4.743376e-14
.param ileg_p2_r = 3.745066e+03
.param ileg_p2_ron = 1.487996e+02
.param ileg_p3_cfar = 5.974068e-16
.param ileg_p3_cnear = 7.648669e-15
.param ileg_p3_coff = 2.206555e-15
.param ileg_p3_cx = 5.416580e-14
.param ileg_p3_r = 1.872533e+03
.param ileg_p3_ron = 7.344732e+01
.param ileg_p4_cfar = 1.194812e-15
.param ileg_p4_cnear = 1.495103e-14
.param ileg_p4_coff = 3.836209e-15
.param ileg_p4_cx = 6.221617e-14
.param ileg_p4_r = 9.362682e+02
.param ileg_p4_ron = 3.671854e+01
.param ileg_p5_cfar = 2.389616e-15
.param ileg_p5_cnear = 2.962015e-14
.param ileg_p5_coff = 7.390498e-15
.param ileg_p5_cx = 7.714799e-14
.param ileg_p5_r = 4.681341e+02
.param ileg_p5_ron = 1.835785e+01
.param ileg_ph_cfar = 5.972179e-16
.param ileg_ph_cnear = 6.447011e-16
.param ileg_ph_coff = 7.828310e-16
.param ileg_ph_cx = 2.687937e-14
.param ileg_ph_r = 2.998177e+04
.param ileg_ph_ron = 1.166879e+03
.param qbase_n_g = 7.342970e-04
.param qbase_p_g = 7.342970e-04
.param qleg_n0_cfar = 2.986983e-16
.param qleg_n0_cnear = 1.090666e-15
.param qleg_n0_coff = 1.027701e-17
.param qleg_n0_cx = 3.706484e-14
.param qleg_n0_r = 1.498082e+04
.param qleg_n0_ron = 6.141224e+02
.param qleg_n1_cfar = 1.493515e-16
.param qleg_n1_cnear = 2.099358e-15
.param qleg_n1_coff = 5.159921e-17
.param qleg_n1_cx = 3.406290e-14
.param qleg_n1_r = 7.490132e+03
.param qleg_n1_ron = 2.976332e+02
.param qleg_n2_cfar = 2.987034e-16
.param qleg_n2_cnear = 4.001095e-15
.param qleg_n2_coff = 2.020076e-16
.param qleg_n2_cx = 5.332931e-14
.param qleg_n2_r = 3.745066e+03
.param qleg_n2_ron = 1.487996e+02
.param qleg_n3_cfar = 5.974068e-16
.param qleg_n3_cnear = 7.648669e-15
.param qleg_n3_coff = 5.713351e-16
.param qleg_n3_cx = 5.945038e-14
.param qleg_n3_r = 1.872533e+03
.param qleg_n3_ron = 7.344732e+01
.param qleg_n4_cfar = 1.194812e-15
.param qleg_n4_cnear = 1.495103e-14
.param qleg_n4_coff = 1.315819e-15
.param qleg_n4_cx = 6.878312e-14
.param qleg_n4_r = 9.362682e+02
.param qleg_n4_ron = 3.671854e+01
.param qleg_n5_cfar = 2.389616e-15
.param qleg_n5_cnear = 2.962015e-14
.param qleg_n5_coff = 2.772468e-15
.param qleg_n5_cx = 9.142894e-14
.param qleg_n5_r = 4.681341e+02
.param qleg_n5_ron = 1.835785e+01
.param qleg_nh_cfar = 5.972179e-16
.param qleg_nh_cnear = 6.447011e-16
.param qleg_nh_coff = 2.580969e-18
.param qleg_nh_cx = 4.382995e-14
.param qleg_nh_r = 2.998177e+04
.param qleg_nh_ron = 1.166879e+03
.param qleg_p0_cfar = 2.986983e-16
.param qleg_p0_cnear = 2.385850e-15
.param qleg_p0_coff = 1.027701e-17
.param qleg_p0_cx = 3.707332e-14
.param qleg_p0_r = 1.498082e+04
.param qleg_p0_ron = 6.141224e+02
.param qleg_p1_cfar = 1.493515e-16
.param qleg_p1_cnear = 3.847256e-15
.param qleg_p1_coff = 5.159921e-17
.param qleg_p1_cx = 3.408542e-14
.param qleg_p1_r = 7.490132e+03
.param qleg_p1_ron = 2.976332e+02
.param qleg_p2_cfar = 2.987034e-16
.param qleg_p2_cnear = 6.914206e-15
.param qleg_p2_coff = 2.020076e-16
.param qleg_p2_cx = 5.337119e-14
.param qleg_p2_r = 3.745066e+03
.param qleg_p2_ron = 1.487996e+02
.param qleg_p3_cfar = 5.974068e-16
.param qleg_p3_cnear = 1.145316e-14
.param qleg_p3_coff = 5.713351e-16
.param qleg_p3_cx = 5.953763e-14
.param qleg_p3_r = 1.872533e+03
.param qleg_p3_ron = 7.344732e+01
.param qleg_p4_cfar = 1.194812e-15
.param qleg_p4_cnear = 2.203185e-14
.param qleg_p4_coff = 1.315819e-15
.param qleg_p4_cx = 6.895130e-14
.param qleg_p4_r = 9.362682e+02
.param qleg_p4_ron = 3.671854e+01
.param qleg_p5_cfar = 2.389616e-15
.param qleg_p5_cnear = 4.201242e-14
.param qleg_p5_coff = 2.772468e-15
.param qleg_p5_cx = 9.176010e-14
.param qleg_p5_r = 4.681341e+02
.param qleg_p5_ron = 1.835785e+01
.param qleg_ph_cfar = 5.972179e-16
.param qleg_ph_cnear = 1.857482e-15
.param qleg_ph_coff = 2.580969e-18
.param qleg_ph_cx = 4.383381e-14
.param qleg_ph_r = 2.998177e+04
.param qleg_ph_ron = 1.166879e+03
.param sf_gain = 8.530468e-01
.param sf_gbias = 5.323715e-06
.param sf_in_cc = 5.227367e-13
.param sf_in_cg = 5.533855e-14
.param sf_in_cout = 1.048762e-13
.param sf_ip_cc = 5.227367e-13
.param sf_ip_cg = 5.533855e-14
.param sf_ip_cout = 1.048762e-13
.param sf_qn_cc = 5.226871e-13
.param sf_qn_cg = 6.549341e-14
.param sf_qn_cout = 1.044178e-13
.param sf_qp_cc = 5.226871e-13
.param sf_qp_cg = 6.549341e-14
.param sf_qp_cout = 1.044178e-13
.param sf_rout = 1.438556e+02
.param sf_vg0 = 1.356330e+00
.param sf_vout0 = 4.770800e-01
.param vcm = 2.062120e-01
.param vwidth_bit = 5.000000e-02
