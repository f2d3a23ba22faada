* satref core: modified beta multiplier with drain-side resistors
.subckt core vdd vss g a x z y nb pb

* head, four 1 uA units so the PTAT mirror can take one
xmp1a a g vdd vdd sg13_lv_pmos w=1.5u l=6u    ; gm/I near 7, 9 um2 each for mirror matching
xmp1b a g vdd vdd sg13_lv_pmos w=1.5u l=6u
xmp1c a g vdd vdd sg13_lv_pmos w=1.5u l=6u
xmp1d a g vdd vdd sg13_lv_pmos w=1.5u l=6u

* current split
xrs1 a x vss rppd w=1u l=980u                  ; 250 kOhm lifts A so MNc keeps Vds at 85 C
xrs2 a z vss rppd w=1u l=980u
xrb z y vss rppd w=1u l=150u                   ; dVgs / RB sets 1.8 uA per branch

* pair: M1 one unit, M2 eight units
xm1 x x vss vss sg13_lv_nmos w=4u l=0.3u       ; short L: halo threshold lifts V_C and its 0 K intercept
xm2a y y vss vss sg13_lv_nmos w=4u l=0.3u
xm2b y y vss vss sg13_lv_nmos w=4u l=0.3u
xm2c y y vss vss sg13_lv_nmos w=4u l=0.3u
xm2d y y vss vss sg13_lv_nmos w=4u l=0.3u
xm2e y y vss vss sg13_lv_nmos w=4u l=0.3u
xm2f y y vss vss sg13_lv_nmos w=4u l=0.3u
xm2g y y vss vss sg13_lv_nmos w=4u l=0.3u
xm2h y y vss vss sg13_lv_nmos w=4u l=0.3u

* dummy ring of the 3 x 3 array
xmd1 vss vss vss vss sg13_lv_nmos w=4u l=0.3u
xmd2 vss vss vss vss sg13_lv_nmos w=4u l=0.3u
xmd3 vss vss vss vss sg13_lv_nmos w=4u l=0.3u
xmd4 vss vss vss vss sg13_lv_nmos w=4u l=0.3u

* bias leg: nb for the bias amplifier tail, pb for the error amplifier
xmp4 nb g vdd vdd sg13_lv_pmos w=0.75u l=6u     ; half a unit, 0.5 uA
xmnb nb nb vss vss sg13_lv_nmos w=1u l=4u
xmnb2 pb nb vss vss sg13_lv_nmos w=1u l=4u
xmpb pb pb vdd vdd sg13_lv_pmos w=1u l=4u

* estimated wire loads
cwa a vss 10f
cwx x vss 10f
cwz z vss 10f
cwy y vss 20f
cwg g vss 10f
.ends core
