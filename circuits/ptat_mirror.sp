* satref PTAT transfer mirror into RP
.subckt ptat_mirror vdd vss g cg q p

xmpt1 q g vdd vdd sg13_lv_pmos w=1.5u l=6u       ; two head units, half of MP1
xmpt2 q g vdd vdd sg13_lv_pmos w=1.5u l=6u
xmnc q cg p vss sg13_lv_nmos w=20u l=1u          ; pass device, low Vgs keeps cg mid-range
xrp p vss vss rppd w=1u l=1388u                  ; 355 kOhm, V_P near 0.55 V

cwq q vss 10f
cwp p vss 10f
.ends ptat_mirror
