* satref without its divider, for the model's core laws
* X and P are ports so that the bench can feed and load them, as the summing
* arms do. The other instance names match the top cell, so the live-state
* guess applies to them.
.subckt satref_core vdd vss x p
xcore vdd vss g a x z y q nb pb core
xea vdd vss z x g pb error_amp
xba vdd vss q a cg nb bias_ota
xpt vss cg q p ptat_mirror
xsu vdd vss g pb startup
.ends satref_core
