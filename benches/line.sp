* satref line regulation from 1.1 to 1.32 V at design code 18
.include circuits/satref.sp

* both points set the supply and the high trim pins themselves
vsup vin 0 dc 1.1
rsup vin vdd 10

.include benches/code18.inc

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref
cload vref 0 2p

.control
save vin vref xdut.x xdut.z xdut.g vsup#branch

* low supply
alter vsup dc = 1.1
alter vtrim1 dc = 1.1
alter vtrim4 dc = 1.1
op
let loop_mv = abs(v(xdut.z) - v(xdut.x)) * 1e3
let headroom = v(vin) - v(xdut.g)
let supply_ua = -i(vsup) * 1e6
if loop_mv gt 5
  echo "not the live state at 1.1 V: core loop open, V(Z) - V(X) is $&loop_mv mV"
  set dead
end
if headroom lt 0.25
  echo "not the live state at 1.1 V: head gate only $&headroom V below the supply"
  set dead
end
if supply_ua le 3 or supply_ua ge 30
  echo "not the live state at 1.1 V: supply current $&supply_ua uA"
  set dead
end
let vout = v(vref)
set low = $curplot

* high supply
alter vsup dc = 1.32
alter vtrim1 dc = 1.32
alter vtrim4 dc = 1.32
op
let loop_mv = abs(v(xdut.z) - v(xdut.x)) * 1e3
let headroom = v(vin) - v(xdut.g)
let supply_ua = -i(vsup) * 1e6
if loop_mv gt 5
  echo "not the live state at 1.32 V: core loop open, V(Z) - V(X) is $&loop_mv mV"
  set dead
end
if headroom lt 0.25
  echo "not the live state at 1.32 V: head gate only $&headroom V below the supply"
  set dead
end
if supply_ua le 3 or supply_ua ge 30
  echo "not the live state at 1.32 V: supply current $&supply_ua uA"
  set dead
end

if $?dead
  echo "no regulation figure"
else
  let low_mv = {$low}.vout * 1e3
  let high_mv = v(vref) * 1e3
  let reg_pct_per_v = abs(high_mv - low_mv) / low_mv / 0.22 * 100
  echo "# VREF $&low_mv mV at 1.1 V, $&high_mv mV at 1.32 V"
  print reg_pct_per_v
end
.endc
.end
