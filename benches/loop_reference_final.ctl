* After the calibration: the reference core's AC mismatch at the loop's final code, from the trim bits at the end
let last = length(v(t0)) - 1
let final_ac_code = (v(t0)[last] gt vddv/2) + 2*(v(t1)[last] gt vddv/2) + 4*(v(t2)[last] gt vddv/2) + 8*(v(t3)[last] gt vddv/2) + 16*(v(t4)[last] gt vddv/2) + 32*(v(t5)[last] gt vddv/2)
let final_ac_mismatch_db = mismatch[final_ac_code]
print final_ac_code final_ac_mismatch_db
