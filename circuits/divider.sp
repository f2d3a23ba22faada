* satref output divider: fixed summing arms, trimmed series leg, fixed R1
.subckt divider vss ctat ptat out trim0 trim1 trim2 trim3 trim4

* summing arms meet at n; their ratio alone sets the zero-TC weight
xr2c ctat n vss rppd w=0.5u l=358u              ; 183 kOhm
xr2p ptat n vss rppd w=0.5u l=639u              ; 326 kOhm

* trimmed leg from n to out; each segment is shorted by its switch,
* so the output rises with the code in steps of 0.8 to 1.1%
xrt n n4 vss rppd w=0.5u l=157u
xrt4 n4 n3 vss rppd w=0.5u l=1664u
xrt3 n3 n2 vss rppd w=0.5u l=832u
xrt2 n2 n1 vss rppd w=0.5u l=416u
xrt1 n1 n0 vss rppd w=0.5u l=208u
xrt0 n0 out vss rppd w=0.5u l=104u
xsw4 n4 trim4 n3 vss sg13_lv_nmos w=1u l=0.2u   ; W/L = 5 for Ron near 3.4 kOhm at ss, -20 C, small area for gate leakage
xsw3 n3 trim3 n2 vss sg13_lv_nmos w=1u l=0.2u
xsw2 n2 trim2 n1 vss sg13_lv_nmos w=1u l=0.2u
xsw1 n1 trim1 n0 vss sg13_lv_nmos w=1u l=0.2u
xsw0 n0 trim0 out vss sg13_lv_nmos w=1u l=0.2u

* R1
xr1 out vss vss rppd w=0.5u l=9212u              ; 4.7 MOhm, so the arms and the fixed leg stay under 5% of it

cwn n vss 20f
cwout out vss 20f
.ends divider
