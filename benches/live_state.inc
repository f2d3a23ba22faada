* live-state check on the current plot
* Set where first; probe_prefix names the instance that holds the core
* nodes (xdut. unless set). The check reads the last sample, or every
* sample when whole_record is set. A failed check sets dead.
if $?probe_prefix
else
  set probe_prefix = xdut.
end

let loop_error = abs(v({$probe_prefix}z) - v({$probe_prefix}x)) * 1e3
let gate_drop = v(vin) - v({$probe_prefix}g)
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

if loop_mv gt 5
  echo "not the live state $where: core loop open, V(Z) - V(X) is $&loop_mv mV"
  set dead
end
if headroom lt 0.25
  echo "not the live state $where: head gate only $&headroom V below the supply"
  set dead
end
if supply_low le 3 or supply_high ge 30
  echo "not the live state $where: supply current $&supply_low to $&supply_high uA"
  set dead
end
