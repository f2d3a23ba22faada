* satref supply current after a 10 us supply ramp, design code 18
.include circuits/satref.sp

vsup vin 0 pwl(0 0 10u {vdd})
rsup vin vdd 10

.include benches/code18.inc

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref
cload vref 0 2p

.control
save vin xdut.x xdut.z xdut.g vsup#branch
tran 0.1u 200u
meas tran supply_avg avg i(vsup) from=180u to=200u

* live-state check on the last sample
let final_index = length(time) - 1
let loop_mv = abs(v(xdut.z)[final_index] - v(xdut.x)[final_index]) * 1e3
let headroom = v(vin)[final_index] - v(xdut.g)[final_index]
let supply_ua = -supply_avg * 1e6
if loop_mv gt 5
  echo "not the live state at the end: core loop open, V(Z) - V(X) is $&loop_mv mV"
  set dead
end
if headroom lt 0.25
  echo "not the live state at the end: head gate only $&headroom V below the supply"
  set dead
end
if supply_ua le 3 or supply_ua ge 30
  echo "not the live state at the end: supply current $&supply_ua uA"
  set dead
end

if $?dead
  echo "no current figure"
else
  let idd_ua = supply_ua
  print idd_ua
end
.endc
.end
