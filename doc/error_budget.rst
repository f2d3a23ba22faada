Error budget
============

The untrimmed output must hold 3 sigma / mean within 4%, so its sigma must
stay below 4.0 mV at 300 mV. We split that sigma among device groups and
hold each group's simulated share to a budget:

=============================  ===============================================  ==========  =================
Group                          Devices                                          Budget      Simulated (tt)
=============================  ===============================================  ==========  =================
NMOS pair and PMOS mirror      M1, M2 (eight composite units), every PMOS       2.5 mV      2.07 mV
                               gated by g (MP1, MPt, MP4)
Amplifier offsets              every MOS of error_amp and bias_ota              2.0 mV      1.46 mV
Resistor ratios                every rppd (RS1, RS2, RB, RP, divider, RZ, RC)   1.0 mV      0.31 mV
The rest                       start-up, bias leg, MNc, trim switches, dummies  0.1 mV      0.008 mV
All devices                                                                     4.0 mV      2.84 mV
=============================  ===============================================  ==========  =================

The shares come from the budget bench in ``signoff run
signoff/satref.toml`` (tt, 1.2 V, 27 C, design code 16, 40 samples, core
and both amplifiers extracted). For each sample the bench runs the same
netlist five times, with mm_ok = 1 on one group and 0 elsewhere, and once
with mismatch off everywhere, and prints each group's deviation from the run
without mismatch. The kit draws its mismatch only for devices with
mm_ok = 1, so the group runs do not see the same random values as the run
with every device drawn. Each share is therefore the sigma of that group's
own mismatch, not a split of one draw (the four shares add in quadrature to
2.56 mV against the 2.84 mV of the all-device run).

Devices are grouped by cell, device model and gate net, because instance
names do not survive the composite subcircuit or the flat extraction. An
NMOS gated by X or Y and a PMOS gated by g in the core belong to the pair,
as does every device inside pair_unit. The bench prints each group's device
count (on the extracted netlist 232 in the pair, 32 in the amplifiers, 72
resistor segments and 85 in the rest, most of them dummy fingers), and it
fails when a group is empty or the rest moves VREF by more than 0.1 mV.

Gains
-----

We measured each device's gain to VREF with a 1 mV DC source in series with
its gate (tt, 1.2 V, 27 C, code 18, schematic, one operating point with the
source at 0 and one at 1 mV). A positive source lowers the device's
threshold magnitude by 1 mV. These gains were measured on the second
revision's sizes and have not been measured again on the third.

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
0.32 mV in quadrature, for 2.08 mV against the 1.89 mV that the second
revision's sign-off run gave (2.07 mV on the third). Before the
composite, M1 alone was a 4 um / 0.3 um device with 3.56 mV of threshold
sigma, and the pair share was 11.49 mV.

The error amplifier's input pair grew from 8 um / 5 um to 16 um / 5 um. Its
own offset bench (the error_amp configuration, extracted, 40 samples at tt)
gave an input-offset sigma of 0.63 mV against 0.78 mV before, and the
amplifier share was 1.40 mV (1.73 mV on the schematic with the smaller
pair). With the tail at 0.3 uA in the third revision the offset sigma is
0.66 mV and the amplifier share 1.46 mV (clean-clone CI run). The bias
amplifier only sets the Vsd of MPt, so its offset hardly reaches the output.

Spread at the corners
---------------------

From the same sign-off run, at 1.1 V and 27 C with 40 samples a corner:

========  =====================  ==============================  =========================
Corner    Untrimmed sigma/mean   Trimmed VREF range              Trim codes
========  =====================  ==============================  =========================
tt        0.95%                  298.52 to 301.34 mV             14 to 19
slow      0.93%                  298.73 to 301.14 mV             5 to 11
fast      1.00%                  298.56 to 301.34 mV             23 to 28
slow_hot  0.92%                  298.74 to 301.06 mV             3 to 8
========  =====================  ==============================  =========================

Every one of the 160 trimmed samples lies within 297 to 303 mV, and 3 sigma
/ mean is at most 3.0% against the 4% allowed.

Yield beyond 40 samples
-----------------------

Forty samples say little about yield, so ``make yield`` counts more parts
with fixed seeds. Its configuration includes the sign-off configuration, so
the same cells are drawn and extracted. It runs three cases:

* 300 parts at every corner. The range bench trims each part once at 1.2 V
  and 27 C and then solves its output at 1.1 V and 27 C and at the four ends
  of the range (1.1 and 1.32 V, -20 and 85 C), each from the live-state guess
  in a process of its own. A part counts inside 297 to 303 mV over the range
  only when it is inside at all four ends.
* 300 dead-rail and live-rail starts at slow_hot, 1.1 V, at -20 and at 85 C,
  counted within 3% of each part's own trim. The start-up bench trims each
  part again, and the record checks that it finds the code and the output of
  the range run.
* the 10 ms supply ramp on 40 samples at slow_hot, 1.1 V, at -20 and at
  85 C, where the ramps of the sign-off run reach their settled band latest,
  counted within 1% of each part's operating point at the design code.

Beside each count stands the one-sided 95% upper bound on the fraction of
parts outside (Clopper-Pearson): no part outside of 300 bounds it at 0.99%.
scripts/records.py writes the tables below from the runs' values. A part
that changed between runs, a missing value, a missing sample or a line it
cannot read stops it, so the tables are whole or not written.

Its last run was ``make yield JOBS=8`` with its defaults (300 parts a
corner, 300 starts and 40 ramps at each end), on the fourth revision with
the start-up cell's Miller capacitor (commit dd4ee2f). The range case took
27 min (1,200 runs, 211 core-minutes), the starts 22 min (600 runs, 173
core-minutes) and the ramps 8 min (80 runs, 61 core-minutes), 56 minutes on
8 cores in all with the layout and the model. The run before it, on the
cell without the capacitor, gave the same range table to the last digit.
The first attempt of that earlier run stopped in its ramp case. At slow_hot, 85 C, part 21, the
ramps bench's check that Newton started at the cold equilibrium of an
earlier start-up cell finds the live core found no solution at all (the
transient fallback of that op stopped with "timestep too small"). That check
belongs to the design, and the sign-off runs it on nominal devices at every
corner, so the record's ramps leave it out (``--no-false-state``) and were
run again.

.. include:: yield_table.rst

At 1.1 V and 27 C all 1,200 parts lie inside 297 to 303 mV. Over the range
every part at tt and slow stays inside at all four ends, but 23 of 300 parts
at fast (7.7%, at most 11% at 95%) and 36 of 300 at slow_hot (12%, at most
16%) leave 297 to 303 mV at one end or more. The lowest are 296.51 mV
(fast, 1.1 V, 85 C, part 226) and 296.19 mV (slow_hot, 1.1 V, -20 C, part
294). Against the plan for accuracy over the range, which leaves each part
1.5 mV of drift from its 27 C trim to either end, 300 parts at tt, 280 at
slow, 71 at fast and 1 at slow_hot stay within it. Every start settles
within 3% of its part's trim (worst 0.91%). The injector fires at most
once in every start of the 600 runs (in the run before the Miller capacitor, twice
in the ramp start of part 34 at -20 C). Every 10 ms ramp settles within 1%
(worst 0.0042%). The datasheet
states these counts as the accuracy over the range.

Prediction from the model
-------------------------

``make sweep`` fits the Verilog-A model at the four corners (the model bench
of the sign-off configuration, extracted core and amplifiers), writes VREF
at all 32 codes from -20 to 85 C in steps of 5 C into build/sweep/, and
predicts the trimmed spread from the shares above. It takes the three
shares of the last sign-off run (2.07, 1.46 and 0.31 mV, 2.56 mV in
quadrature, 0.85% of 300 mV), scales the model's output at every code by
1 + delta for 100,000 parts with delta drawn from that sigma (seed 1),
trims each at 27 C to the nearest code, and follows it over temperature at
that code. Mismatch thus moves every code and temperature alike, and the
trim is taken at each corner's own supply, because the model holds the
supply of its fit. ``make sweep-crossings`` does the same at the two
crossings whose TC the crossing record puts highest, ff devices with wcs
passives and ss devices with bcs passives, both at 1.1 V. The model card of
ss with bcs passives at 1.1 V is the slow_hot card, because the card does
not depend on the corner's temperature, so that crossing repeats the
slow_hot line. Their last runs, on the fourth revision's netlists with the
shares of its clean-clone CI run (31 s each on 8 cores), gave the same
corner figures as after the third revision:

========  =================  ===========  ===================  ==============  ================  ========
Corner    VREF at 27 C,      Box TC,      Trimmed at 27 C      Outside 297 to  Worst part,       Codes
          code 0 to 31 (mV)  any code                          303 mV          -20 to 85 C
========  =================  ===========  ===================  ==============  ================  ========
tt        261.06 to 347.02   23.5 to      298.52 to 301.48 mV  0 of 100,000    0.75% off         12 to 20
                             24.8 ppm/C
slow      281.77 to 374.11   31.8 to      298.60 to 301.40 mV  0 of 100,000    0.79% off         3 to 12
                             36.1 ppm/C
fast      239.41 to 318.16   53.8 to      298.45 to 301.56 mV  0 of 100,000    1.09% off;        22 to 29
                             54.8 ppm/C                                        6,516 beyond 1%
slow_hot  287.22 to 381.07   86.4 to      298.57 to 301.43 mV  0 of 100,000    1.11% off;        1 to 10
                             91.7 ppm/C                                        5,138 beyond 1%
ff, wcs   233.55 to 310.48   135.8 to     298.42 to 301.58 mV  0 of 100,000    1.74% off;        24 to 31
                             137.8 ppm/C                                       71,818 beyond 1%
========  =================  ===========  ===================  ==============  ================  ========

The prediction shows that the box TC hardly depends on the code, as the
zero-TC condition on R2C/R2P alone promises. The box TC is largest at fast
and slow_hot (54 and 87 ppm/C against the 200 ppm/C row; 40 ppm/C at fast
on the second revision), so over temperature about 6.5% and 5.1% of the predicted
parts there leave 1% of 300 mV, counting the trim's rounding; at tt and slow
none do. The specification's 1% holds at 27 C, which is what the datasheet
claims. The prediction's codes reach code 1 at slow_hot and 29 at fast in
100,000 parts, against the three codes to either end that the 40 samples of
the sign-off run keep (own row trim_code_margin). It leaves out how
mismatch changes the TC of each part, so its figures over temperature are
no yield figures: the yield record above and the dead-rail start row count
the samples themselves. The count and the prediction part where that
matters. At fast the yield record finds 7.7% of parts outside 297 to
303 mV at some end against the 6.5% predicted, and at slow_hot 12% against
5.1%, because each part's own tilt and the 1.1 and 1.32 V rails add to the
corner's TC. At the crossing of ff devices with wcs passives the model puts
72% of parts beyond 1% (box TC 136 ppm/C), and its codes reach the top code
31, so the trim itself runs out there.
