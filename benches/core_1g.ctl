* Best code by AC at flo, then phase and swing by transient at that code, shared by core_1g.sp and core_1g_top.sp

* AC SWEEP OF ALL CODES
let sweep_freq = flo
set ip = ip in = in qp = qp qn = qn
.include sweep_codes.ctl

* BALANCE
* Q over I falls as the code rises. With no crossing the balance is set outside 0..63 so that it fails.
let balance_code = -1
if mismatch[63] > 0
  let balance_code = 64
end
let code = 0
while code < 63
  if mismatch[code] >= 0
    if mismatch[code + 1] < 0
      let balance_code = code + mismatch[code] / (mismatch[code] - mismatch[code + 1])
    end
  end
  let code = code + 1
end
print best_code balance_code

* TRANSIENT AT THE BEST CODE
let code = best_code
.include set_code.ctl
* The outputs settle within 40 ns of the start, since the operating point is the quiescent one.
* 25 periods from 45 ns give the figures of 31 periods from 100 ns to the printed digits.
tran 2p 70n 44n 4p
set wr_singlescale
set wr_vecnames
wrdata core_1g.dat v(ip) v(in) v(qp) v(qn)
