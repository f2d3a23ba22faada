Error budget
============

The untrimmed output must hold 3 sigma / mean within 4%, so its sigma must
stay below 4.0 mV at 300 mV. We split that sigma among device groups and
hold each group's simulated share to a budget:

=============================  ===============================================  ==========  =================
Group                          Devices                                          Budget      Simulated (tt)
=============================  ===============================================  ==========  =================
NMOS pair and PMOS mirror      M1, M2 (eight composite units), every PMOS       2.5 mV      1.89 mV
                               gated by g (MP1, MPt, MP4)
Amplifier offsets              every MOS of error_amp and bias_ota              2.0 mV      1.40 mV
Resistor ratios                every rppd (RS1, RS2, RB, RP, divider, RZ, RC)   1.0 mV      0.27 mV
The rest                       start-up, bias leg, MNc, trim switches, dummies  0.1 mV      0.009 mV
All devices                                                                     4.0 mV      2.64 mV
=============================  ===============================================  ==========  =================

The shares come from the budget bench in ``signoff run
signoff/satref.toml`` (tt, 1.2 V, 27 C, design code 18, 40 samples, core
and both amplifiers extracted). For each sample the bench runs the same
netlist five times, with mm_ok = 1 on one group and 0 elsewhere, and once
with mismatch off everywhere, and prints each group's deviation from the run
without mismatch. The kit draws its mismatch only for devices with
mm_ok = 1, so the group runs do not see the same random values as the run
with every device drawn. Each share is therefore the sigma of that group's
own mismatch, not a split of one draw (the four shares add in quadrature to
2.78 mV against the 2.64 mV of the all-device run).

Devices are grouped by cell, device model and gate net, because instance
names do not survive the composite subcircuit or the flat extraction. An
NMOS gated by X or Y and a PMOS gated by g in the core belong to the pair,
as does every device inside pair_unit. The bench prints each group's device
count (on the extracted netlist 232 in the pair, 32 in the amplifiers, 76
resistor segments and 84 in the rest, most of them dummy fingers), and it
fails when a group is empty or the rest moves VREF by more than 0.1 mV.

Gains
-----

We measured each device's gain to VREF with a 1 mV DC source in series with
its gate (tt, 1.2 V, 27 C, code 18, schematic, one operating point with the
source at 0 and one at 1 mV). A positive source lowers the device's
threshold magnitude by 1 mV.

======================================  ==========================  ==============
Device                                  dVREF / dVos                Vgs sigma
======================================  ==========================  ==============
M1 (one composite unit)                 -2.64                       0.73 mV
one unit of M2 (eight units)            +0.26                       0.73 mV
error-amplifier input, inp side         -2.43                       0.25 mV
one unit of MPt (two units)             +0.45                       0.73 mV
one unit of MP1 (four units)            -0.22                       0.73 mV
======================================  ==========================  ==============

The composite units' sigma is the one measured on our own netlist (see the
design notes), and the PMOS and input-pair figures follow from the kit's
area law. M1 still dominates: 0.73 mV times 2.64 is 1.93 mV, and the eight
M2 units, the two MPt units and the four MP1 units add 0.54, 0.46 and
0.32 mV in quadrature, for 2.08 mV against the 1.89 mV simulated. Before the
composite, M1 alone was a 4 um / 0.3 um device with 3.56 mV of threshold
sigma, and the pair share was 11.49 mV.

The error amplifier's input pair grew from 8 um / 5 um to 16 um / 5 um. Its
own offset bench (the error_amp configuration, extracted, 40 samples at tt)
gives an input-offset sigma of 0.63 mV against 0.78 mV before, and the
amplifier share is 1.40 mV (1.73 mV on the schematic with the smaller pair). The bias amplifier only sets the
Vsd of MPt, so its offset hardly reaches the output.

Spread at the corners
---------------------

From the same sign-off run, at 1.1 V and 27 C with 40 samples a corner:

=======  =====================  ==============================  =========================
Corner   Untrimmed sigma/mean   Trimmed VREF range              Trim codes
=======  =====================  ==============================  =========================
tt       0.89%                  298.45 to 301.36 mV             16 to 20
slow     0.83%                  298.53 to 301.09 mV             7 to 12
fast     0.96%                  298.37 to 301.39 mV             25 to 29
=======  =====================  ==============================  =========================

Every one of the 120 trimmed samples lies within 297 to 303 mV, and 3 sigma
/ mean is at most 2.9% against the 4% allowed.

Yield beyond 40 samples
-----------------------

Forty samples say little about yield, so ``make yield`` runs 300 fixed-seed
samples of the trimmed output at 1.1 V, 27 C at each corner, and of the
dead-rail start at slow, 1.1 V, 85 C, the hot and low corner where the heads
have the least headroom. Both use the sign-off configuration, with the core
and both amplifiers extracted. Its last run (47 min 40 s on 8 cores) counted:

==================================  =========  ==========================================
Case                                Failing    Worst
==================================  =========  ==========================================
trimmed VREF, tt, 297 to 303 mV     0 of 300   298.41 mV (sample 228), codes 16 to 20
trimmed VREF, slow                  0 of 300   298.47 mV (sample 147), codes 7 to 12
trimmed VREF, fast                  0 of 300   298.21 mV (sample 179), codes 24 to 29
dead-rail start, slow, 85 C, 3%     0 of 300   1.15% (sample 145)
==================================  =========  ==========================================

Every one of the 300 starts fired the injector once from the live rail, and
the highest-current sample (124, 9.72 uA) kept 214 mV of Vsd on MP1.

The 10 ms supply ramp runs on 40 samples at slow_hot, 1.1 V, at -20 and
85 C, where the ramps of the sign-off run reach their settled band latest
(``signoff sim benches/yield.toml ramp_10ms --samples 40 --corner slow_hot
--at vdd=1.1 --at temp=-20,85``, the last line of ``make yield``, 11 min on
8 cores). Each sample is judged against its own operating point at code 18:

=====================  =========  ===============  ===================  ====================
Case                   Failing    Worst error      Settled from VDD     Injector, kick at end
=====================  =========  ===============  ===================  ====================
10 ms ramp, -20 C, 1%  0 of 40    0.0000%          0.887 to 0.951 V     at most 0.0004 nA
10 ms ramp, 85 C, 1%   0 of 40    0.0011% (22)     1.032 to 1.069 V     at most 0.069 nA
=====================  =========  ===============  ===================  ====================

Newton from the old stuck state found the live core in all 80.

Prediction from the model
-------------------------

``make sweep`` fits the Verilog-A model at the three corners (the model bench
of the sign-off configuration, extracted core and amplifiers), writes VREF
at all 32 codes from -20 to 85 C in steps of 5 C into build/sweep/, and
predicts the trimmed spread from the shares above. It takes the three
shares of the last sign-off run (1.89, 1.40 and 0.27 mV, 2.37 mV in
quadrature, 0.79% of 300 mV), scales the model's output at every code by
1 + delta for 100,000 parts with delta drawn from that sigma (seed 1),
trims each at 27 C to the nearest code, and follows it over temperature at
that code. Mismatch thus moves every code and temperature alike, and the
trim is taken at each corner's own supply, because the model holds the
supply of its fit. Its last run gave:

=======  =================  ==========  ===================  =================  ==============  ======
Corner   VREF at 27 C,      Box TC,     Trimmed at 27 C      Outside 297 to     Worst part,     Codes
         code 0 to 31 (mV)  any code                         303 mV             -20 to 85 C
=======  =================  ==========  ===================  =================  ==============  ======
tt       256.10 to 343.04   21.8 to     298.48 to 301.54 mV  0 of 100,000       0.74% off       14 to
                            23.4 ppm/C                                                          21
slow     276.56 to 369.94   41.8 to     298.55 to 301.45 mV  0 of 100,000       0.95% off       6 to 13
                            45.3 ppm/C
fast     234.84 to 314.53   39.6 to     298.38 to 301.62 mV  0 of 100,000       0.96% off       23 to
                            40.7 ppm/C                                                          30
=======  =================  ==========  ===================  =================  ==============  ======

The prediction agrees with the 300-sample yield run (0 failing, codes 16 to
20, 7 to 12 and 24 to 29) and shows that the box TC hardly depends on the
code, as the zero-TC condition on R2C/R2P alone promises. It leaves out how
mismatch changes the TC of each part, so the margin over temperature (down to
0.04% at fast) is no yield figure: the dead-rail start row
holds every sample to 3% at both temperature ends.
