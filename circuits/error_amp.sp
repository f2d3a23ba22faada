* satref error amplifier: two-stage Miller OTA, PMOS input
.subckt error_amp vdd vss inp inn out pb

* tail and input pair
xmt s pb vdd vdd sg13_lv_pmos w=0.6u l=4u         ; 0.3 uA from the pb diode: gm for a crossover below the pole of g with its capacitor to VDD
xmin1 o1 inp s vdd sg13_lv_pmos w=16u l=5u ng=2   ; 80 um2 for offset, weak inversion for gm
xmin2 d2 inn s vdd sg13_lv_pmos w=16u l=5u ng=2

* mirror load, diode on the inn side so out follows inp
xml1 o1 d2 vss vss sg13_lv_nmos w=1u l=32u ng=2   ; low gm/I keeps its offset share small
xml2 d2 d2 vss vss sg13_lv_nmos w=1u l=32u ng=2

* second stage
xm2 out o1 vss vss sg13_lv_nmos w=4u l=32u        ; 4x the load device for 1 uA at zero offset
xml out pb vdd vdd sg13_lv_pmos w=2u l=4u         ; 1 uA

* Miller compensation with nulling resistor
xrz o1 cz vss rppd w=0.5u l=480u                  ; 245 kOhm puts a left-half-plane zero near 3 MHz
xcc cz out cap_cmim w=11.5u l=11.5u               ; 0.2 pF, crossover 0.35 to 0.5 MHz
.ends error_amp
