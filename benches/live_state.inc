* live-state check on the current plot, its limits read by satref/live.py too
set max_loop_mv = 5
set min_gate_drop_v = 0.25
set min_supply_ua = 3
set max_supply_ua = 30

* Set where first. The check reads the last sample, or every sample when
* whole_record is set. A failed check sets dead.
let loop_error = abs(v(xdut.z) - v(xdut.x)) * 1e3
let gate_drop = v(vin) - v(xdut.g)
let supply = -i(vsup) * 1e6

* An op's vectors are scalars and cannot be indexed, so the last sample is
* picked with a mask, which works for an op and a transient alike.
if $?whole_record
  let loop_mv = vecmax(loop_error)
  let headroom = vecmin(gate_drop)
  let supply_low = vecmin(supply)
  let supply_high = vecmax(supply)
else
  let samples = length(v(vin))
  let last = vector(samples) eq (samples - 1)
  let loop_mv = mean(loop_error * last) * samples
  let headroom = mean(gate_drop * last) * samples
  let supply_low = mean(supply * last) * samples
  let supply_high = supply_low
end

if loop_mv gt $max_loop_mv
  echo "not the live state $where: core loop open, V(Z) - V(X) is $&loop_mv mV"
  set dead
end
if headroom lt $min_gate_drop_v
  echo "not the live state $where: head gate only $&headroom V below the supply"
  set dead
end
if supply_low le $min_supply_ua or supply_high ge $max_supply_ua
  echo "not the live state $where: supply current $&supply_low to $&supply_high uA"
  set dead
end
