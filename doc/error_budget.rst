Error budget
============

The untrimmed output must hold 3 sigma / mean within 4%, so its sigma must
stay below 4.0 mV at 300 mV. We split that sigma among device groups and
hold each group's simulated share to a budget:

=============================  ===============================================  ==========  =================
Group                          Devices                                          Budget      Simulated (tt)
=============================  ===============================================  ==========  =================
NMOS pair and PMOS mirror      M1, M2 (8 units), MP1 (4 units), MPt (2 units)   2.5 mV      11.49 mV
Amplifier offsets              every MOS of error_amp and bias_ota              2.0 mV      1.84 mV
Resistor ratios                every rppd (RS1, RS2, RB, RP, divider, RZ, RC)   1.0 mV      0.29 mV
The rest                       start-up, bias leg, MNc, trim switches, dummies  the rest    0.004 mV
All devices                                                                     4.0 mV      11.75 mV
=============================  ===============================================  ==========  =================

The simulated shares come from the budget bench, ``signoff sim
signoff/satref.toml budget --corner tt --samples 40`` (tt, 1.2 V, 27 C,
design code 18). For each sample the bench runs the same netlist five times,
with mm_ok = 1 on one group and 0 elsewhere, and once with mismatch off
everywhere, and prints each group's deviation from the run without
mismatch. The kit draws its mismatch only for devices with mm_ok = 1, so the
group runs do not see the same random values as the run with every device
drawn: the sum of the four shares and the all-device deviation differ sample
by sample (sigma 10.8 and 11.8 mV over the 40 samples). Each share is
therefore the sigma of that group's own mismatch, not a split of one draw.

Gains
-----

We measured each device's gain to VREF with a 1 mV DC source in series with
its gate (tt, 1.2 V, 27 C, code 18, one operating point with the source at 0
and one at 1 mV). For an NMOS a positive source is a threshold 1 mV lower.

======================================  ==========================  ==============
Device                                  dVREF / dVos                Threshold sigma
======================================  ==========================  ==============
M1 (4 um / 0.3 um)                      -2.66                       3.56 mV
one unit of M2 (eight units)            +0.27                       3.56 mV
error-amplifier input, inp side         -2.58                       0.35 mV
one unit of MPt (two units)             -0.46                       0.73 mV
one unit of MP1 (four units)            +0.23                       0.73 mV
bias-amplifier input, inp side          +0.005                      1.95 mV
======================================  ==========================  ==============

M1 dominates: 3.56 mV times 2.66 is 9.5 mV, and the eight M2 units add
2.7 mV in quadrature. M1 enters V_C directly with the weight k w = 0.58, and
dVgs enters V_P with k (1 - w) V_P / dVgs, which moderate inversion raises
because dVgs grows with the current. An offset at the error amplifier's
input adds to dVgs with nearly the same gain. The bias amplifier only sets
the Vsd of MPt, so its offset hardly reaches the output.

The first error amplifier had a 1 um / 8 um NMOS mirror load, and the
amplifier share was 3.55 mV. The load's threshold sigma of 1.38 mV, scaled by
its gm against the input pair's, dominated. A 1 um / 32 um load (and a
4 um / 32 um second-stage device, four times the load for zero systematic
offset) lowers both its sigma and its gm, and the share is now 1.84 mV.

Where it stands
---------------

The pair share misses its budget by a factor of 4.6, and the total by 2.9.
The cause is the choice of M1 and M2 (see the design notes). Short devices
are needed for a 0 K intercept that reaches 300 mV from a 1.1 V supply, and
4 um / 0.3 um has 1.2 um2 against the 40 um2 that the budget assumed. Bigger
devices at the same current density would need several times the supply
current. The rows budget_pair and untrimmed_spread stay on the pending list
with these figures. The next steps are a larger pair with the current spent
there rather than in the PTAT branch, or a lower gain from dVgs to VREF.
