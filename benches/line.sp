* satref line regulation from 1.1 to 1.32 V at design code 16
.include circuits/satref.sp

* The supply ramps to 1.1 V, holds, steps to 1.32 V and holds, and VREF is
* averaged at the end of each plateau. A transient is used because on the
* extracted netlist no op method found the live state at ss, 1.32 V, -20 C.
vsup vin 0 pwl(0 0 10u 1.1 150u 1.1 160u 1.32 300u 1.32)
rsup vin vdd 10

* trim pins at the design code 16, the high pin on the supply
vtrim0 tsrc0 0 dc 0
rtrim0 tsrc0 trim0 1k
vtrim1 tsrc1 0 dc 0
rtrim1 tsrc1 trim1 1k
vtrim2 tsrc2 0 dc 0
rtrim2 tsrc2 trim2 1k
vtrim3 tsrc3 0 dc 0
rtrim3 tsrc3 trim3 1k
vtrim4 tsrc4 vin dc 0
rtrim4 tsrc4 trim4 1k

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref
cload vref 0 2p

.control
save vin vref xdut.x xdut.z xdut.g vsup#branch
tran 0.1u 300u 0 0.1u
meas tran low avg v(vref) from=140u to=150u
meas tran high avg v(vref) from=290u to=300u

set where = "at 1.32 V"
.include benches/live_state.inc

if $?dead
  echo "no regulation figure"
else
  let low_mv = low * 1e3
  let high_mv = high * 1e3
  let reg_pct_per_v = abs(high_mv - low_mv) / low_mv / 0.22 * 100
  echo "# VREF $&low_mv mV at 1.1 V, $&high_mv mV at 1.32 V"
  print reg_pct_per_v
end
.endc
.end
