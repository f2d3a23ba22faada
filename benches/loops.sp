* satref loop gain of the core and mirror loops, Middlebrook double injection

vsup vin 0 dc {vdd}
rsup vin vdd 10

.include benches/code18.inc

* A loop can only be broken outside the top cell, so its six blocks are
* placed here with the nets of circuits/satref.sp, and each amplifier output
* reaches its gate through a break. The break sources are zero at DC, so the
* operating point is that of the closed loops.
xcore vdd 0 g a x z y q nb pb core
xea vdd 0 z x g_return pb error_amp
xba vdd 0 q a cg_return nb bias_ota
xpt 0 cg q p ptat_mirror
xdiv 0 x p vref trim0 trim1 trim2 trim3 trim4 divider
xsu vdd 0 g pb startup
cload vref 0 2p

* live-state guess for the operating point, used as in benches/nodeset.inc
.nodeset v(g)={vdd-0.635} v(a)=0.77 v(x)=0.3 v(z)=0.3 v(y)=0.22 v(q)=0.77 v(p)=0.57 v(cg)=0.8 v(nb)=0.35
+ v(pb)={vdd-0.57} v(xea.o1)=0.39 v(xba.d1)={vdd-0.39} v(xsu.s)={vdd-0.06} v(xsu.h)=0

* core loop break, error amplifier output to g
vreturn_g g_return g_inject dc 0
vinject_g g_forward g_inject dc 0 ac 0
vforward_g g_forward g dc 0
iinject_g 0 g_inject dc 0 ac 0

* mirror loop break, bias amplifier output to cg
vreturn_cg cg_return cg_inject dc 0
vinject_cg cg_forward cg_inject dc 0 ac 0
vforward_cg cg_forward cg dc 0
iinject_cg 0 cg_inject dc 0 ac 0

.control
save vin g z x vsup#branch
optran 1 0 0 0.1u 100u 10u
op

set where = "at the operating point"
set probe_prefix = ""
.include benches/live_state.inc
if $?dead
  echo "no loop gain"
  quit 1
end

* one injection source at a time
save g_forward g_inject cg_forward cg_inject vforward_g#branch vreturn_g#branch vforward_cg#branch vreturn_cg#branch
set wr_singlescale
set wr_vecnames

reset
optran 1 0 0 0.1u 100u 10u
alter vinject_g acmag=1
ac dec 20 1 1g
wrdata error_amp_voltage.txt v(g_forward) v(g_inject)

reset
optran 1 0 0 0.1u 100u 10u
alter iinject_g acmag=1
ac dec 20 1 1g
wrdata error_amp_current.txt i(vforward_g) i(vreturn_g)

reset
optran 1 0 0 0.1u 100u 10u
alter vinject_cg acmag=1
ac dec 20 1 1g
wrdata bias_amp_voltage.txt v(cg_forward) v(cg_inject)

reset
optran 1 0 0 0.1u 100u 10u
alter iinject_cg acmag=1
ac dec 20 1 1g
wrdata bias_amp_current.txt i(vforward_cg) i(vreturn_cg)
.endc
.end
