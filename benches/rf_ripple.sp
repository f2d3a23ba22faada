* satref mean output shift under 2.4 GHz supply ripple, design code 16
.include circuits/satref.sp

* 20 mV at 2.4 GHz behind the 10 Ohm supply source, from 10 ns on
vsup vin 0 dc {vdd} sin({vdd} 20m 2.4g 10n)
rsup vin vdd 10

.include benches/design_code.inc

xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 satref
cload vref 0 2p
.include benches/nodeset.inc

* The post script checks the live state and the settling on this record.
* A 40 ps step is ten points a ripple period and gave the same mean shifts
* as 10 ps; at 80 ps the step control rejected a third of its steps.
.control
save vin vdd vref xdut.x xdut.z xdut.g vsup#branch
optran 1 0 0 1u 100u 10u
tran 40p 10.01u 0 40p
set wr_singlescale
set wr_vecnames
wrdata rf_ripple.txt v(vin) v(vdd) v(vref) v(xdut.x) v(xdut.z) v(xdut.g) i(vsup)
.endc
.end
