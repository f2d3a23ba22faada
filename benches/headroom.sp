* satref head room and core-loop gain at 10 kHz at the low rail

vsup vin 0 dc {vdd}
rsup vin vdd 10

.include benches/design_code.inc

* the blocks with the loops broken as in benches/loops.sp; the break
* sources are zero at DC
.include benches/loop_breaks.inc
xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref_breaks
cload vref 0 2p
.include benches/nodeset.inc

.control
save vin vdd xdut.g xdut.z xdut.x xdut.a xdut.q xdut.p vsup#branch
optran 1 0 0 1u 100u 10u
op

set where = "at the operating point"
.include benches/live_state.inc
if $?dead
  echo "no head-room figures"
  quit 1
end
let vsd_mp1_mv = (v(vdd) - v(xdut.a)) * 1e3
let vds_mnc_mv = (v(xdut.q) - v(xdut.p)) * 1e3
print vsd_mp1_mv vds_mnc_mv

* Middlebrook's double injection at 10 kHz alone, combined by the post script
save xdut.g_forward xdut.g_inject v.xdut.vforward_g#branch v.xdut.vreturn_g#branch
set wr_singlescale
set wr_vecnames

reset
optran 1 0 0 1u 100u 10u
alter v.xdut.vinject_g acmag=1
ac lin 1 10k 10k
wrdata error_amp_voltage.txt v(xdut.g_forward) v(xdut.g_inject)

reset
optran 1 0 0 1u 100u 10u
alter i.xdut.iinject_g acmag=1
ac lin 1 10k 10k
wrdata error_amp_current.txt i(v.xdut.vforward_g) i(v.xdut.vreturn_g)
.endc
.end
