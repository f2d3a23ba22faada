* satref untrimmed output at design code 16
.include circuits/satref.sp

vsup vin 0 dc {vdd}
rsup vin vdd 10

.include benches/design_code.inc

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref
cload vref 0 2p
.include benches/nodeset.inc

.control
save vin vref xdut.x xdut.z xdut.g vsup#branch
optran 1 0 0 1u 100u 10u
op

set where = "at the operating point"
.include benches/live_state.inc

if $?dead
  echo "no output figure"
else
  let vout_mv = v(vref) * 1e3
  print vout_mv
end
.endc
.end
