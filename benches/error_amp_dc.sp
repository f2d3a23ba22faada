* error_amp alone: input offset and DC gain at the live output level
* inp and inn come from the 250 kOhm split resistors, out drives the heads

vsup vdd 0 dc {vdd}

* pb as in the core bias leg, 0.5 uA into the PMOS diode
xmpb pb pb vdd vdd sg13_lv_pmos w=1u l=4u
ipb pb 0 dc 0.5u

* inputs near V(X), swept against each other
vcm cm 0 dc 0.3
vdiff inp_src cm dc 0
rinp inp_src inp 250k
rinn cm inn 250k

xdut vdd 0 inp inn out pb error_amp
cheads out 0 0.5p

.control
save out vdd
dc vdiff -20m 20m 10u
let target = mean(v(vdd)) - 0.62
meas dc offset when v(out)=target
meas dc below when v(out)=target-0.05
meas dc above when v(out)=target+0.05
if above le below
  echo "the output does not follow inp"
else
  let offset_mv = offset * 1e3
  let gain_db = 20 * log10(0.1 / (above - below))
  print offset_mv gain_db
end
.endc
.end
