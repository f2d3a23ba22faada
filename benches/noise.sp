* satref output noise from 10 Hz to 100 kHz at design code 18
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

* The op save list would also filter the noise vectors, so it is cleared first.
if $?dead
  echo "no noise figure"
else
  delete all
  reset
  optran 1 0 0 0.1u 100u 10u
  noise v(vref) vsup dec 20 10 100k
  let noise_uvrms = onoise_total * 1e6
  print noise_uvrms

  * density curve for the datasheet
  setplot noise1
  wrdata noise_density.txt onoise_spectrum
end
.endc
.end
