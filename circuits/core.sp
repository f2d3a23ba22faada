* satref core: modified beta multiplier with drain-side resistors

* composite pair unit, five levels of five 4 um / 0.3 um fingers in series
* Each level keeps the finger width and current density of one 4 um / 0.3 um
* device, so the halo threshold and the 0 K intercept stay; the area grows
* 25 times and the threshold sigma falls five times.
.subckt pair_unit d g s b
xl1 d g n1 b sg13_lv_nmos w=20u l=0.3u ng=5
xl2 n1 g n2 b sg13_lv_nmos w=20u l=0.3u ng=5
xl3 n2 g n3 b sg13_lv_nmos w=20u l=0.3u ng=5
xl4 n3 g n4 b sg13_lv_nmos w=20u l=0.3u ng=5
xl5 n4 g s b sg13_lv_nmos w=20u l=0.3u ng=5
.ends pair_unit

.subckt core vdd vss g a x z y q nb pb

* head array: MP1 four units, MPt two units into q, MP4 half a unit
xmp1a a g vdd vdd sg13_lv_pmos w=1.5u l=6u      ; gm/I near 7, 9 um2 each for mirror matching
xmp1b a g vdd vdd sg13_lv_pmos w=1.5u l=6u
xmp1c a g vdd vdd sg13_lv_pmos w=1.5u l=6u
xmp1d a g vdd vdd sg13_lv_pmos w=1.5u l=6u
xmpta q g vdd vdd sg13_lv_pmos w=1.5u l=6u      ; PTAT transfer, half of MP1
xmptb q g vdd vdd sg13_lv_pmos w=1.5u l=6u
xmp4 nb g vdd vdd sg13_lv_pmos w=0.75u l=6u     ; bias leg, 0.5 uA
xmpda vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=6u  ; array end dummies
xmpdb vdd vdd vdd vdd sg13_lv_pmos w=1.5u l=6u
xcg g vdd cap_cmim w=24u l=24u                   ; 0.9 pF: g follows VDD at 2.4 GHz, so the heads do not rectify supply ripple
xcx vss x cap_cmim w=20u l=20u                   ; 0.6 pF: X and Z hold still at 2.4 GHz, against the ripple
xcz vss z cap_cmim w=20u l=20u                   ; that the error amplifier's pair couples from its well

* current split
xrs1 a x vss rppd w=1u l=780u                   ; 199 kOhm: A low enough for 300 mV on MP1 at 1.1 V, 85 C, high enough for MNc
xrs2 a z vss rppd w=1u l=780u
xrb z y vss rppd w=1u l=157u                    ; dVgs / RB sets 1.96 uA per branch at tt, 27 C
xrda vss vss vss rppd w=1u l=65u                ; segment array end dummies
xrdb vss vss vss rppd w=1u l=78.5u

* pair: M1 one composite unit, M2 eight
xm1 x x vss vss pair_unit
xm2a y y vss vss pair_unit
xm2b y y vss vss pair_unit
xm2c y y vss vss pair_unit
xm2d y y vss vss pair_unit
xm2e y y vss vss pair_unit
xm2f y y vss vss pair_unit
xm2g y y vss vss pair_unit
xm2h y y vss vss pair_unit
xmdr vss vss vss vss sg13_lv_nmos w=136u l=0.3u ng=34  ; dummy rows above and below the array
xmde vss vss vss vss sg13_lv_nmos w=120u l=0.3u ng=30  ; edge fingers at both ends of every row

* bias leg: nb for the bias amplifier tail, pb for the error amplifier
xmnb nb nb vss vss sg13_lv_nmos w=1u l=4u
xmnb2 pb nb vss vss sg13_lv_nmos w=1u l=4u
xmpb pb pb vdd vdd sg13_lv_pmos w=1u l=4u

.ends core
