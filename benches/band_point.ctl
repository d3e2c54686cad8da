* Appends each frequency point of the last AC run to core_band.dat
let ratio = db(mag(v(qp) - v(qn)) / mag(v(ip) - v(in)))
let phase = 180 / pi * (cph(v(qp) - v(qn)) - cph(v(ip) - v(in)))
let hz = real(frequency)

* ngspice can't index a vector of length one, so a single point is written whole
if length(hz) = 1
  echo "$&code $&hz $&ratio $&phase" >> core_band.dat
else
  let point = 0
  while point < length(hz)
    let f = hz[point]
    let m = ratio[point]
    let p = phase[point]
    echo "$&code $&f $&m $&p" >> core_band.dat
    let point = point + 1
  end
end
