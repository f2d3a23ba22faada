* satref bias amplifier: five-transistor OTA, NMOS input
.subckt bias_ota vdd vss inp inn out nb

xmt s nb vss vss sg13_lv_nmos w=0.5u l=4u         ; half the nb diode, 0.25 uA
xmin1 d1 inp s vss sg13_lv_nmos w=4u l=4u
xmin2 out inn s vss sg13_lv_nmos w=4u l=4u

* mirror load, diode on the inp side so out follows inp
xml1 d1 d1 vdd vdd sg13_lv_pmos w=1u l=4u
xml2 out d1 vdd vdd sg13_lv_pmos w=1u l=4u

* dominant pole of the mirror loop
xcc out vss cap_cmim w=20u l=20u

cwout out vss 10f
.ends bias_ota
