* satref's six blocks with its two loops broken for Middlebrook injection
* A loop can only be broken outside the top cell, so the blocks are placed
* here with the nets of circuits/satref.sp, and each amplifier output reaches
* its gate through a break. The break sources are zero at DC, so the
* operating point is that of the closed loops.
xcore vdd 0 g a x z y q nb pb core
xea vdd 0 z x g_return pb error_amp
xba vdd 0 q a cg_return nb bias_ota
xpt 0 cg q p ptat_mirror
xdiv 0 x p vref trim0 trim1 trim2 trim3 trim4 divider
xsu vdd 0 g pb startup
cload vref 0 2p

* live-state guess for the operating point, used as in benches/nodeset.inc
.nodeset v(g)={vdd-0.635} v(a)=0.70 v(x)=0.3 v(z)=0.3 v(y)=0.22 v(q)=0.70 v(p)=0.46 v(cg)=0.68 v(nb)=0.35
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
