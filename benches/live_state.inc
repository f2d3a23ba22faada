* live-state check on the last sample of the current plot
* Set where first; probe_prefix names the instance that holds the core
* nodes (xdut. unless set). A failed check sets dead.
if $?probe_prefix
else
  set probe_prefix = xdut.
end

* An op's vectors are scalars and cannot be indexed, so the last sample is
* picked with a mask, which works for an op and a transient alike.
let samples = length(v(vin))
let last = vector(samples) eq (samples - 1)
let loop_mv = abs(mean((v({$probe_prefix}z) - v({$probe_prefix}x)) * last) * samples) * 1e3
let headroom = mean((v(vin) - v({$probe_prefix}g)) * last) * samples
let supply_ua = -mean(i(vsup) * last) * samples * 1e6

if loop_mv gt 5
  echo "not the live state $where: core loop open, V(Z) - V(X) is $&loop_mv mV"
  set dead
end
if headroom lt 0.25
  echo "not the live state $where: head gate only $&headroom V below the supply"
  set dead
end
if supply_ua le 3 or supply_ua ge 30
  echo "not the live state $where: supply current $&supply_ua uA"
  set dead
end
