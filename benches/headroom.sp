* satref head room and core-loop gain at 10 kHz at the low rail

vsup vin 0 dc {vdd}
rsup vin vdd 10

.include benches/design_code.inc

* the blocks with the loops broken as in benches/loops.sp; the break
* sources are zero at DC
.include benches/loop_breaks.inc

.control
save vin vdd g z x a q p vsup#branch
optran 1 0 0 0.1u 100u 10u
op

set where = "at the operating point"
set probe_prefix = ""
.include benches/live_state.inc
if $?dead
  echo "no head-room figures"
  quit 1
end
let vsd_mp1_mv = (v(vdd) - v(a)) * 1e3
let vds_mnc_mv = (v(q) - v(p)) * 1e3
print vsd_mp1_mv vds_mnc_mv

* Middlebrook's double injection at 10 kHz alone
save g_forward g_inject vforward_g#branch vreturn_g#branch
reset
optran 1 0 0 0.1u 100u 10u
alter vinject_g acmag=1
ac lin 1 10k 10k
let gain_v = -v(g_inject) / v(g_forward)

reset
optran 1 0 0 0.1u 100u 10u
alter iinject_g acmag=1
ac lin 1 10k 10k
let gain_i = -i(vreturn_g) / i(vforward_g)
let loop = ({$curplot}.gain_i * ac1.gain_v - 1) / (ac1.gain_v + {$curplot}.gain_i + 2)
let loop_gain_10k_db = db(loop)
print loop_gain_10k_db
.endc
.end
