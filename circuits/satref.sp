* satref top: 300 mV reference
.subckt satref vdd vss vref trim0 trim1 trim2 trim3 trim4
xcore vdd vss g a x z y q nb pb core
xea vdd vss z x g pb error_amp
xba vdd vss q a cg nb bias_ota
xpt vss cg q p ptat_mirror
xdiv vss x p vref trim0 trim1 trim2 trim3 trim4 divider
xsu vdd vss g pb startup
.ends satref
