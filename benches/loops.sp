* satref loop gain of the core and mirror loops, Middlebrook double injection

vsup vin 0 dc {vdd}
rsup vin vdd 10

.include benches/design_code.inc

.include benches/loop_breaks.inc
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref_breaks
cload vref 0 2p
.include benches/nodeset.inc

.control
save vin xdut.g xdut.z xdut.x vsup#branch
optran 1 0 0 1u 100u 10u
op

set where = "at the operating point"
.include benches/live_state.inc
if $?dead
  echo "no loop gain"
  quit 1
end

* one injection source at a time
save xdut.g_forward xdut.g_inject xdut.cg_forward xdut.cg_inject
save v.xdut.vforward_g#branch v.xdut.vreturn_g#branch v.xdut.vforward_cg#branch v.xdut.vreturn_cg#branch
set wr_singlescale
set wr_vecnames

reset
optran 1 0 0 1u 100u 10u
alter v.xdut.vinject_g acmag=1
ac dec 20 1 1g
wrdata error_amp_voltage.txt v(xdut.g_forward) v(xdut.g_inject)

reset
optran 1 0 0 1u 100u 10u
alter i.xdut.iinject_g acmag=1
ac dec 20 1 1g
wrdata error_amp_current.txt i(v.xdut.vforward_g) i(v.xdut.vreturn_g)

reset
optran 1 0 0 1u 100u 10u
alter v.xdut.vinject_cg acmag=1
ac dec 20 1 1g
wrdata bias_amp_voltage.txt v(xdut.cg_forward) v(xdut.cg_inject)

reset
optran 1 0 0 1u 100u 10u
alter i.xdut.iinject_cg acmag=1
ac dec 20 1 1g
wrdata bias_amp_current.txt i(v.xdut.vforward_cg) i(v.xdut.vreturn_cg)
.endc
.end
