* Relative spreads of the drawn model parameters at ss, written by benches/yield.py (make yield) from 16 seeded runs of the network's parts
.param ci_n = 2.730865e-04
.param ci_p = 2.572056e-04
.param cin_n = 2.220324e-04
.param cin_p = 1.559427e-04
.param cq_n = 3.310573e-04
.param cq_p = 3.093228e-04
.param gbias_n = 1.340920e-02
.param gbias_p = 1.294796e-02
.param ibase_n_g = 6.347615e-03
.param ibase_p_g = 7.113245e-03
.param ileg_n0_r = 1.069805e-02
.param ileg_n0_ron = 3.861544e-02
.param ileg_n1_r = 1.101652e-02
.param ileg_n1_ron = 3.624343e-02
.param ileg_n2_r = 9.663940e-03
.param ileg_n2_ron = 3.521095e-02
.param ileg_n3_r = 7.992850e-03
.param ileg_n3_ron = 3.415350e-02
.param ileg_n4_r = 6.547881e-03
.param ileg_n4_ron = 3.428595e-02
.param ileg_n5_r = 4.449596e-03
.param ileg_n5_ron = 3.339156e-02
.param ileg_nh_r = 6.261591e-03
.param ileg_nh_ron = 6.064963e-02
.param ileg_p0_r = 1.105956e-02
.param ileg_p0_ron = 4.593990e-02
.param ileg_p1_r = 1.925046e-02
.param ileg_p1_ron = 4.501166e-02
.param ileg_p2_r = 1.018448e-02
.param ileg_p2_ron = 3.585079e-02
.param ileg_p3_r = 8.202829e-03
.param ileg_p3_ron = 3.446273e-02
.param ileg_p4_r = 5.046454e-03
.param ileg_p4_ron = 3.503029e-02
.param ileg_p5_r = 3.077305e-03
.param ileg_p5_ron = 3.458630e-02
.param ileg_ph_r = 7.672214e-03
.param ileg_ph_ron = 4.756241e-02
.param qbase_n_g = 7.908704e-03
.param qbase_p_g = 7.531319e-03
.param qleg_n0_r = 9.741867e-03
.param qleg_n0_ron = 4.368854e-02
.param qleg_n1_r = 1.909363e-02
.param qleg_n1_ron = 3.333039e-02
.param qleg_n2_r = 8.411007e-03
.param qleg_n2_ron = 3.476139e-02
.param qleg_n3_r = 7.637595e-03
.param qleg_n3_ron = 3.324297e-02
.param qleg_n4_r = 6.885413e-03
.param qleg_n4_ron = 3.260538e-02
.param qleg_n5_r = 3.755170e-03
.param qleg_n5_ron = 3.269534e-02
.param qleg_nh_r = 9.558158e-03
.param qleg_nh_ron = 6.818931e-02
.param qleg_p0_r = 1.138313e-02
.param qleg_p0_ron = 4.248440e-02
.param qleg_p1_r = 1.980058e-02
.param qleg_p1_ron = 3.081763e-02
.param qleg_p2_r = 1.129814e-02
.param qleg_p2_ron = 3.734668e-02
.param qleg_p3_r = 9.743751e-03
.param qleg_p3_ron = 3.586468e-02
.param qleg_p4_r = 6.475588e-03
.param qleg_p4_ron = 3.417795e-02
.param qleg_p5_r = 3.455670e-03
.param qleg_p5_ron = 3.400417e-02
.param qleg_ph_r = 8.493854e-03
.param qleg_ph_ron = 7.441134e-02
