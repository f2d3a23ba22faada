* satref PTAT transfer into RP, fed from the core's MPt units at q
.subckt ptat_mirror vss cg q p

xmnc q cg p vss sg13_lv_nmos w=20u l=1u          ; pass device, low Vgs keeps cg mid-range
xrp p vss vss rppd w=1u l=1180u                  ; 302 kOhm, V_P near 475 mV leaves MNc 150 mV at 1.1 V, 85 C

cwp p vss 10f
.ends ptat_mirror
