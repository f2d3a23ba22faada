* satref supply rejection at design code 18
.include circuits/satref.sp

vsup vin 0 dc {vdd} ac 1
rsup vin vdd 10

.include benches/code18.inc

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref
cload vref 0 2p
.include benches/nodeset.inc

.control
save vin vref xdut.x xdut.z xdut.g vsup#branch
optran 1 0 0 0.1u 100u 10u
op

set where = "at the operating point"
.include benches/live_state.inc

if $?dead
  echo "no rejection figures"
else
  reset
  optran 1 0 0 0.1u 100u 10u
  save vref
  ac dec 20 100 1meg
  meas ac gain_1k find vdb(vref) at=1k
  meas ac gain_10k find vdb(vref) at=10k
  meas ac gain_100k find vdb(vref) at=100k
  let psrr_db = -gain_10k
  let psrr_1k_db = -gain_1k
  let psrr_100k_db = -gain_100k
  print psrr_db psrr_1k_db psrr_100k_db

  * rejection curve for the datasheet
  let rejection_db = -vdb(vref)
  wrdata psrr_curve.txt rejection_db
end
.endc
.end
