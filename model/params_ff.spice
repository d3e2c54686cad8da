* Model parameters at ff, written by benches/model.py (make model-params) from block benches
.param ci_n = 4.395904e-13
.param ci_p = 4.395904e-13
.param cin_n = 3.706451e-12
.param cin_p = 3.706451e-12
.param cpar_a_n = 1.282050e-13
.param cpar_a_p = 1.282050e-13
.param cpar_aq_n = 2.296600e-14
.param cpar_aq_p = 2.296600e-14
.param cpar_i_n = 9.492380e-14
.param cpar_i_p = 9.492380e-14
.param cpar_q_n = 6.347225e-14
.param cpar_q_p = 6.347225e-14
.param cq_n = 4.395904e-13
.param cq_p = 4.395904e-13
.param det_gain = 5.153737e+00
.param det_residual = -1.080800e-03
.param det_tau = 5.000000e-08
.param det_vwidth = 1.000000e-03
.param gbias_n = 1.072770e-04
.param gbias_p = 1.072770e-04
.param ibase_n_g = 7.875680e-04
.param ibase_p_g = 7.875680e-04
.param ileg_n0_cfar = 2.337871e-16
.param ileg_n0_cnear = 1.063550e-15
.param ileg_n0_coff = 5.856600e-16
.param ileg_n0_cx = 4.449709e-14
.param ileg_n0_r = 1.396730e+04
.param ileg_n0_ron = 6.240834e+02
.param ileg_n1_cfar = 1.168947e-16
.param ileg_n1_cnear = 2.056281e-15
.param ileg_n1_coff = 5.741436e-16
.param ileg_n1_cx = 4.021786e-14
.param ileg_n1_r = 6.983484e+03
.param ileg_n1_ron = 3.081493e+02
.param ileg_n2_cfar = 2.337891e-16
.param ileg_n2_cnear = 3.859471e-15
.param ileg_n2_coff = 1.324453e-15
.param ileg_n2_cx = 4.678256e-14
.param ileg_n2_r = 3.491754e+03
.param ileg_n2_ron = 1.545115e+02
.param ileg_n3_cfar = 4.675782e-16
.param ileg_n3_cnear = 7.252788e-15
.param ileg_n3_coff = 2.133590e-15
.param ileg_n3_cx = 5.286204e-14
.param ileg_n3_r = 1.745877e+03
.param ileg_n3_ron = 7.390928e+01
.param ileg_n4_cfar = 9.351581e-16
.param ileg_n4_cnear = 1.406999e-14
.param ileg_n4_coff = 3.734203e-15
.param ileg_n4_cx = 5.959835e-14
.param ileg_n4_r = 8.729355e+02
.param ileg_n4_ron = 3.697514e+01
.param ileg_n5_cfar = 1.870309e-15
.param ileg_n5_cnear = 2.780606e-14
.param ileg_n5_coff = 7.211852e-15
.param ileg_n5_cx = 7.192120e-14
.param ileg_n5_r = 4.364697e+02
.param ileg_n5_ron = 1.849246e+01
.param ileg_nh_cfar = 4.674991e-16
.param ileg_nh_cnear = 6.202708e-16
.param ileg_nh_coff = 7.802500e-16
.param ileg_nh_cx = 2.667202e-14
.param ileg_nh_r = 2.794451e+04
.param ileg_nh_ron = 1.144284e+03
.param ileg_p0_cfar = 2.337871e-16
.param ileg_p0_cnear = 1.063550e-15
.param ileg_p0_coff = 5.856600e-16
.param ileg_p0_cx = 4.449709e-14
.param ileg_p0_r = 1.396730e+04
.param ileg_p0_ron = 6.240834e+02
.param ileg_p1_cfar = 1.168947e-16
.param ileg_p1_cnear = 2.056281e-15
.param ileg_p1_coff = 5.741436e-16
.param ileg_p1_cx = 4.021786e-14
.param ileg_p1_r = 6.983484e+03
.param ileg_p1_ron = 3.081493e+02
.param ileg_p2_cfar = 2.337891e-16
.param ileg_p2_cnear = 3.859471e-15
.param ileg_p2_coff = 1.324453e-15
.param ileg_p2_cx = 4.678256e-14
.param ileg_p2_r = 3.491754e+03
.param ileg_p2_ron = 1.545115e+02
.param ileg_p3_cfar = 4.675782e-16
.param ileg_p3_cnear = 7.252788e-15
.param ileg_p3_coff = 2.133590e-15
.param ileg_p3_cx = 5.286204e-14
.param ileg_p3_r = 1.745877e+03
.param ileg_p3_ron = 7.390928e+01
.param ileg_p4_cfar = 9.351581e-16
.param ileg_p4_cnear = 1.406999e-14
.param ileg_p4_coff = 3.734203e-15
.param ileg_p4_cx = 5.959835e-14
.param ileg_p4_r = 8.729355e+02
.param ileg_p4_ron = 3.697514e+01
.param ileg_p5_cfar = 1.870309e-15
.param ileg_p5_cnear = 2.780606e-14
.param ileg_p5_coff = 7.211852e-15
.param ileg_p5_cx = 7.192120e-14
.param ileg_p5_r = 4.364697e+02
.param ileg_p5_ron = 1.849246e+01
.param ileg_ph_cfar = 4.674991e-16
.param ileg_ph_cnear = 6.202708e-16
.param ileg_ph_coff = 7.802500e-16
.param ileg_ph_cx = 2.667202e-14
.param ileg_ph_r = 2.794451e+04
.param ileg_ph_ron = 1.144284e+03
.param qbase_n_g = 7.875680e-04
.param qbase_p_g = 7.875680e-04
.param qleg_n0_cfar = 2.337871e-16
.param qleg_n0_cnear = 1.063550e-15
.param qleg_n0_coff = 0.000000e+00
.param qleg_n0_cx = 3.685888e-14
.param qleg_n0_r = 1.396730e+04
.param qleg_n0_ron = 6.240834e+02
.param qleg_n1_cfar = 1.168947e-16
.param qleg_n1_cnear = 2.056281e-15
.param qleg_n1_coff = 6.333560e-18
.param qleg_n1_cx = 3.373965e-14
.param qleg_n1_r = 6.983484e+03
.param qleg_n1_ron = 3.081493e+02
.param qleg_n2_cfar = 2.337891e-16
.param qleg_n2_cnear = 3.859471e-15
.param qleg_n2_coff = 1.384532e-16
.param qleg_n2_cx = 5.267811e-14
.param qleg_n2_r = 3.491754e+03
.param qleg_n2_ron = 1.545115e+02
.param qleg_n3_cfar = 4.675782e-16
.param qleg_n3_cnear = 7.252788e-15
.param qleg_n3_coff = 4.983695e-16
.param qleg_n3_cx = 5.814662e-14
.param qleg_n3_r = 1.745877e+03
.param qleg_n3_ron = 7.390928e+01
.param qleg_n4_cfar = 9.351581e-16
.param qleg_n4_cnear = 1.406999e-14
.param qleg_n4_coff = 1.213813e-15
.param qleg_n4_cx = 6.616530e-14
.param qleg_n4_r = 8.729355e+02
.param qleg_n4_ron = 3.697514e+01
.param qleg_n5_cfar = 1.870309e-15
.param qleg_n5_cnear = 2.780606e-14
.param qleg_n5_coff = 2.593822e-15
.param qleg_n5_cx = 8.620215e-14
.param qleg_n5_r = 4.364697e+02
.param qleg_n5_ron = 1.849246e+01
.param qleg_nh_cfar = 4.674991e-16
.param qleg_nh_cnear = 6.202708e-16
.param qleg_nh_coff = 0.000000e+00
.param qleg_nh_cx = 4.362260e-14
.param qleg_nh_r = 2.794451e+04
.param qleg_nh_ron = 1.144284e+03
.param qleg_p0_cfar = 2.337871e-16
.param qleg_p0_cnear = 2.244798e-15
.param qleg_p0_coff = 0.000000e+00
.param qleg_p0_cx = 3.698130e-14
.param qleg_p0_r = 1.396730e+04
.param qleg_p0_ron = 6.240834e+02
.param qleg_p1_cfar = 1.168947e-16
.param qleg_p1_cnear = 3.556465e-15
.param qleg_p1_coff = 6.333560e-18
.param qleg_p1_cx = 3.400989e-14
.param qleg_p1_r = 6.983484e+03
.param qleg_p1_ron = 3.081493e+02
.param qleg_p2_cfar = 2.337891e-16
.param qleg_p2_cnear = 6.327916e-15
.param qleg_p2_coff = 1.384532e-16
.param qleg_p2_cx = 5.316465e-14
.param qleg_p2_r = 3.491754e+03
.param qleg_p2_ron = 1.545115e+02
.param qleg_p3_cfar = 4.675782e-16
.param qleg_p3_cnear = 1.027923e-14
.param qleg_p3_coff = 4.983695e-16
.param qleg_p3_cx = 5.901192e-14
.param qleg_p3_r = 1.745877e+03
.param qleg_p3_ron = 7.390928e+01
.param qleg_p4_cfar = 9.351581e-16
.param qleg_p4_cnear = 1.967368e-14
.param qleg_p4_coff = 1.213813e-15
.param qleg_p4_cx = 6.781061e-14
.param qleg_p4_r = 8.729355e+02
.param qleg_p4_ron = 3.697514e+01
.param qleg_p5_cfar = 1.870309e-15
.param qleg_p5_cnear = 3.730494e-14
.param qleg_p5_coff = 2.593822e-15
.param qleg_p5_cx = 8.942670e-14
.param qleg_p5_r = 4.364697e+02
.param qleg_p5_ron = 1.849246e+01
.param qleg_ph_cfar = 4.674991e-16
.param qleg_ph_cnear = 1.779854e-15
.param qleg_ph_coff = 0.000000e+00
.param qleg_ph_cx = 4.367966e-14
.param qleg_ph_r = 2.794451e+04
.param qleg_ph_ron = 1.144284e+03
.param sf_gain = 8.697522e-01
.param sf_gbias = 4.311853e-06
.param sf_in_cc = 4.624098e-13
.param sf_in_cg = 5.537772e-14
.param sf_in_cout = 9.798267e-14
.param sf_ip_cc = 4.624098e-13
.param sf_ip_cg = 5.537772e-14
.param sf_ip_cout = 9.798267e-14
.param sf_qn_cc = 4.623602e-13
.param sf_qn_cg = 6.553258e-14
.param sf_qn_cout = 9.752420e-14
.param sf_qp_cc = 4.623602e-13
.param sf_qp_cg = 6.553258e-14
.param sf_qp_cout = 9.752420e-14
.param sf_rout = 1.664127e+02
.param sf_vg0 = 1.305390e+00
.param sf_vout0 = 5.044020e-01
.param vcm = 2.068300e-01
.param vwidth_bit = 5.000000e-02
