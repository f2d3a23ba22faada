* satref bias amplifier: five-transistor OTA, NMOS input
.subckt bias_ota vdd vss inp inn out nb

xmt s nb vss vss sg13_lv_nmos w=0.5u l=4u         ; half the nb diode, 0.25 uA
xmin1 d1 inp s vss sg13_lv_nmos w=1u l=4u ng=2    ; narrow: a higher Vgs keeps the pair saturated
xmin2 out inn s vss sg13_lv_nmos w=1u l=4u ng=2    ; with A near 0.85 V at ss, 1.1 V, 85 C

* mirror load, diode on the inp side so out follows inp
xml1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=4u ng=2    ; wide for a low Vsg, same reason
xml2 out d1 vdd vdd sg13_lv_pmos w=4u l=4u ng=2

* dominant pole of the mirror loop, zero near 2.6 MHz
* The drain of MNc at q is a second high-impedance node in this loop, so we
* add a zero. A capacitor alone would need about 12 pF for 50 degrees.
xrc out c vss rppd w=0.5u l=200u                  ; 100 kOhm
xcc c vss cap_cmim w=20u l=20u
.ends bias_ota
