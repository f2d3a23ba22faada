* satref with its two loops broken for Middlebrook injection
* A loop can only be broken outside the top cell, so satref_breaks copies
* circuits/satref.sp with each amplifier output reaching its gate through a
* break. A deck places it as xdut, like the top cell, so that
* benches/nodeset.inc and benches/live_state.inc reach its nets. The break
* sources are zero at DC, so the operating point is that of the closed loops.
.subckt satref_breaks vdd vss vref trim0 trim1 trim2 trim3 trim4
xcore vdd vss g a x z y q nb pb core
xea vdd vss z x g_return pb error_amp
xba vdd vss q a cg_return nb bias_ota
xpt vss cg q p ptat_mirror
xdiv vss x p vref trim0 trim1 trim2 trim3 trim4 divider
xsu vdd vss g pb startup

* core loop break, error amplifier output to g
vreturn_g g_return g_inject dc 0
vinject_g g_forward g_inject dc 0 ac 0
vforward_g g_forward g dc 0
iinject_g vss g_inject dc 0 ac 0

* mirror loop break, bias amplifier output to cg
vreturn_cg cg_return cg_inject dc 0
vinject_cg cg_forward cg_inject dc 0 ac 0
vforward_cg cg_forward cg dc 0
iinject_cg vss cg_inject dc 0 ac 0
.ends satref_breaks
