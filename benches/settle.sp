* satref settling after a 10 us supply ramp, design code 18
.include circuits/satref.sp

vsup vin 0 pwl(0 0 10u {vdd})
rsup vin vdd 10

.include benches/code18.inc

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref
cload vref 0 2p

.control
save vin vref xdut.x xdut.z xdut.g vsup#branch
tran 0.1u 300u 0 0.1u
meas tran vfinal avg v(vref) from=290u to=300u

set where = "at the end"
.include benches/live_state.inc

* 1% band around the final value
let deviation = abs(v(vref) - vfinal)
let band = 0.01 * abs(vfinal)
let outside = deviation gt band
let samples = length(time)

* The settling time is the band exit after the last sample outside, so a
* record that ends outside the band has not settled and gives no figure.
if outside[samples - 1] or vfinal le 0
  echo "VREF has not settled within 1% by the end of the record"
  set dead
end

if $?dead
  echo "no settling figure"
else
  let t_settle_us = 0
  if vecmax(outside) gt 0
    let last = vecmax(outside * vector(samples))
    let t0 = time[last]
    let t1 = time[last + 1]
    let d0 = deviation[last]
    let d1 = deviation[last + 1]
    let t_settle_us = (t0 + (d0 - band) / (d0 - d1) * (t1 - t0)) * 1e6
  end
  let vfinal_mv = vfinal * 1e3
  print t_settle_us vfinal_mv
end
.endc
.end
