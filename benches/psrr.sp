* satref supply rejection at design code 16
.include circuits/satref.sp

* 5 mV of 10 kHz ripple for the transient, ac 1 for the datasheet curve
* At 10 and 20 mV the rejection at slow_hot, 85 C read 0.04 and 0.19 dB
* below the small-signal figure, so 5 mV (0.01 dB) keeps the ripple linear.
vsup vin 0 dc {vdd} ac 1 sin({vdd} 5m 10k)
rsup vin vdd 10

.include benches/design_code.inc

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref
cload vref 0 2p
.include benches/nodeset.inc

.control
save vin vdd vref xdut.x xdut.z xdut.g vsup#branch
optran 1 0 0 1u 100u 10u
tran 1u 300u 0 1u

* The post script judges the live state from this record, so a part that
* is not live still gives its rejection and fails on the live-state rows.
set where = "during the ripple"
set whole_record
.include benches/live_state.inc

set wr_singlescale
set wr_vecnames
wrdata psrr_ripple.txt v(vdd) v(vref) v(xdut.z) v(xdut.x) v(xdut.g) i(vsup)

* The ac solves its own operating point, so the post script reports the
* curve's gap to the ripple at 10 kHz.
reset
optran 1 0 0 1u 100u 10u
save vref
ac dec 20 100 1meg
let rejection_db = -vdb(vref)
unset wr_vecnames
wrdata psrr_curve.txt rejection_db
.endc
.end
