* AC sweep of the reference core of loop_reference.spice, run before the calibration
let vddv = @vdd[dc]
let sweep_freq = flo
set ip = ip_ac in = in_ac qp = qp_ac qn = qn_ac
.include sweep_codes.ctl
let best_ac_code = best_code
let best_ac_mismatch_db = mismatch[best_code]
print best_ac_code best_ac_mismatch_db
