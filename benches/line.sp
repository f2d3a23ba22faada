* satref line regulation from 1.1 to 1.32 V at design code 18
.include circuits/satref.sp

* both points set the supply and the high trim pins themselves
vsup vin 0 dc 1.1
rsup vin vdd 10

.include benches/code18.inc

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref
cload vref 0 2p
.include benches/nodeset.inc

.control
save vin vref xdut.x xdut.z xdut.g vsup#branch

* low supply
optran 1 0 0 0.1u 100u 10u
alter vsup dc = 1.1
alter vtrim1 dc = 1.1
alter vtrim4 dc = 1.1
op
set where = "at 1.1 V"
.include benches/live_state.inc
let low_mv = v(vref) * 1e3
set low = $curplot

* high supply
reset
optran 1 0 0 0.1u 100u 10u
alter vsup dc = 1.32
alter vtrim1 dc = 1.32
alter vtrim4 dc = 1.32
op
set where = "at 1.32 V"
.include benches/live_state.inc

if $?dead
  echo "no regulation figure"
else
  let low_mv = {$low}.low_mv
  let high_mv = v(vref) * 1e3
  let reg_pct_per_v = abs(high_mv - low_mv) / low_mv / 0.22 * 100
  echo "# VREF $&low_mv mV at 1.1 V, $&high_mv mV at 1.32 V"
  print reg_pct_per_v
end
.endc
.end
