* bias_ota alone: input offset and DC gain at the mirror loop's levels
* inp is Q, inn is A near 0.85 V (the highest, at ss, 1.1 V, 85 C); out drives MNc

vsup vdd 0 dc {vdd}

* nb as in the core bias leg, 0.5 uA into the NMOS diode
xmnb nb nb 0 0 sg13_lv_nmos w=1u l=4u
inb vdd nb dc 0.5u

vcm cm 0 dc 0.85
vdiff inp_src cm dc 0
rinp inp_src inp 10k
rinn cm inn 250k

xdut vdd 0 inp inn out nb bias_ota
cgate out 0 0.1p

.control
save out
dc vdiff -50m 50m 20u
let target = 0.85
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
