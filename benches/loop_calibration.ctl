* Calibration transient of the loop decks, written to loop.dat for loop_post.py
save v(ip) v(in) v(qp) v(qn) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vdd)
tran $&tmax $&tstop
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ip) v(in) v(qp) v(qn) v(rst_n) v(done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vdd)
