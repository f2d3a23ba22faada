* satref untrimmed output at design code 18
.include circuits/satref.sp

vsup vin 0 dc {vdd}
rsup vin vdd 10

.include benches/code18.inc

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref
cload vref 0 2p

.control
save vin vref xdut.x xdut.z xdut.g vsup#branch
op

* live-state check
let loop_mv = abs(v(xdut.z) - v(xdut.x)) * 1e3
let headroom = v(vin) - v(xdut.g)
let supply_ua = -i(vsup) * 1e6
if loop_mv gt 5
  echo "not the live state: core loop open, V(Z) - V(X) is $&loop_mv mV"
  set dead
end
if headroom lt 0.25
  echo "not the live state: head gate only $&headroom V below the supply"
  set dead
end
if supply_ua le 3 or supply_ua ge 30
  echo "not the live state: supply current $&supply_ua uA"
  set dead
end

if $?dead
  echo "no output figure"
else
  let vout_mv = v(vref) * 1e3
  print vout_mv
end
.endc
.end
