* satref supply current after a 10 us supply ramp, design code 16
.include circuits/satref.sp

vsup vin 0 pwl(0 0 10u {vdd})
rsup vin vdd 10

.include benches/design_code.inc

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref
cload vref 0 2p

.control
save vin xdut.x xdut.z xdut.g vsup#branch
tran 0.1u 200u
meas tran supply_avg avg i(vsup) from=180u to=200u

set where = "at the end"
.include benches/live_state.inc

if $?dead
  echo "no current figure"
else
  let idd_ua = -supply_avg * 1e6
  print idd_ua
end
.endc
.end
