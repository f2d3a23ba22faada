* satref settling after a 10 us supply ramp, design code 16
.include circuits/satref.sp

vsup vin 0 pwl(0 0 10u {vdd})
rsup vin vdd 10

.include benches/design_code.inc

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref
cload vref 0 2p

.control
save vin vref xdut.x xdut.z xdut.g vsup#branch
tran 0.1u 300u 0 0.1u

set where = "at the end"
.include benches/live_state.inc

* the post script measures the record only when the end is live
if $?dead
  echo "no settling record"
else
  meas tran vfinal avg v(vref) from=290u to=300u
  set wr_singlescale
  set wr_vecnames
  wrdata settle.txt v(vref)
end
.endc
.end
