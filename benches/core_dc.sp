* core alone: its equilibrium, found by sweeping the head gate g
* The error amplifier holds g where V(X) = V(Z); q follows a as the mirror
* loop holds it, and x carries the summing arm's load.

vsup vdd 0 dc {vdd}
vg g 0 dc 0.5
eq q 0 a 0 1

* summing arm R2C toward the summing node near 0.36 V
vsum n 0 dc 0.36
xr2c x n 0 rppd w=0.5u l=358u

* gates of the amplifier tails and loads
cnb nb 0 10f
cpb pb 0 10f

xdut vdd 0 g a x z y q nb pb core

.control
save x z a y vdd
* The crossing is interpolated between points; 2 mV steps read Vsd within
* 0.001 mV of 1 mV steps in half the time (slow_hot, 85 C).
dc vg 0.1 1.2 2m
meas dc vg_eq when v(x)=v(z) cross=1
meas dc va find v(a) when v(x)=v(z) cross=1
meas dc vx find v(x) when v(x)=v(z) cross=1
meas dc vy find v(y) when v(x)=v(z) cross=1
let vsd_mp1_mv = (mean(v(vdd)) - va) * 1e3
let dvgs_mv = (vx - vy) * 1e3
let vgs2_mv = vy * 1e3
print vsd_mp1_mv dvgs_mv vgs2_mv
.endc
.end
