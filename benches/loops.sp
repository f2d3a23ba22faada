* satref loop gain of the core and mirror loops, Middlebrook double injection

vsup vin 0 dc {vdd}
rsup vin vdd 10

.include benches/design_code.inc

.include benches/loop_breaks.inc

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
