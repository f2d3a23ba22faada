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
the same cells are drawn and extracted. It runs four cases:

* the trimmed output at 1.1 V and 27 C, 300 samples a corner, counted inside
  297 to 303 mV.
* the trimmed output of the first parts of the same draw at 1.1 and 1.32 V
  and at -20 and 85 C at every corner, counted within 3 mV (1% of 300 mV) of
  the same part's output at its 1.2 V, 27 C trim, and inside 297 to 303 mV.
* 300 dead-rail and live-rail starts at slow_hot, 1.1 V, at -20 and at 85 C,
  counted within 3% of each part's own trim.
* the 10 ms supply ramp on 40 samples at slow_hot, 1.1 V, at -20 and at
  85 C, where the ramps of the sign-off run reach their settled band latest,
  counted within 1% of each part's operating point at the design code.

The trim bench searches the code at 1.2 V and 27 C and then prints the output
at the run's supply and temperature, together with the output at the trim
(``vtrim_mv``) and the change from it (``drift_mv``). A part keeps its seed
in every run, so the record checks that each part lands on the same code and
the same trimmed output in the 27 C run and at every rail and temperature
end. At the end doc/records.py writes the tables below from the runs'
values. A part that changed between runs, a missing value, a missing sample
or a line it cannot read stops it, so the tables are whole or not written.

Sample counts
~~~~~~~~~~~~~

We timed each bench from its run folders on a few samples at every corner
and condition of the target, with two runs at a time on the shared 8-core
machine: ``make yield YIELD_SAMPLES=3 RANGE_SAMPLES=3 START_SAMPLES=3
RAMP_SAMPLES=3 JOBS=2`` (16 min 54 s) and, for the range case,
``signoff sim benches/yield.toml trim --samples 10 --corner
tt,slow,fast,slow_hot --at vdd=1.1,1.32 --at temp=-20,85`` (160 sample
runs, 19 min 10 s). Each run is one ngspice process, so the core-minutes
below divided by 8 give the time on 8 cores.

===========================  ============  ===========  =========  ============
Case                         Time a run    Runs a part  Parts      Core-minutes
===========================  ============  ===========  =========  ============
trimmed output, 27 C         8.2 s         4            300        164
trimmed output, range        13.5 s        16           60         216
dead-rail start, slow_hot    24.5 s        2            300        245
10 ms ramp, slow_hot         53 s          2            40         71
all                                                                696
===========================  ============  ===========  =========  ============

Every rail and temperature end searches the code again, so a range run
costs as much as a 27 C run. The range case's time a run is the mean over
the 160 runs and includes one long run. At slow, 1.32 V, -20 C, sample 2
took 9 min 45 s (9 min 7 s in the first timing run), nearly all of it in the
one operating point of its trimmed output, which ngspice solves as a
transient operating point. Every other run took 19 s or less (9.9 s on
average). One such part in 160 runs is a thin estimate, so the range case
keeps some margin.

The fixed cases take 480 core-minutes, 60 minutes on 8 cores, which leaves
about 30 minutes for the range case. We chose 60 parts a corner
(``RANGE_SAMPLES = 60``), 696 core-minutes in all or about 87 minutes on
8 cores. The range record does not reach 300 parts: 300 parts at both rails
and both temperature ends at every corner would take about 1,080
core-minutes on their own and the whole target about 195 minutes on 8
cores. Note that the last 300-sample record of the trimmed output and the
hot start took 47 min 40 s on 8 cores for runs that our per-run times put at
about 31 minutes, so on a busy machine the target may run up to half as long
again.

The tables below hold the last run of the target, and their first lines
give its sample counts. That run was shortened to fit beside the other work
of the third revision's landing: ``make yield JOBS=8 YIELD_SAMPLES=100
RANGE_SAMPLES=10 START_SAMPLES=40 RAMP_SAMPLES=10``, on the clone of the
clean-clone CI run of the third revision as built, after that run (24 min
37 s on 8 cores). It is therefore no record of 300 parts: 100 parts a corner
at 27 C, 10 at each rail and temperature end, and 40 starts and 10 ramps at
each end of slow_hot. The full counts remain the target's defaults and have
not been run on this operating point.

.. include:: yield_table.rst

In this run every part at every corner, rail and temperature end stays within
1% of its own trim (worst -2.44 mV, slow_hot, 1.1 V, -20 C, sample 6). One
part leaves 297 to 303 mV: fast, 1.1 V, 85 C, at 296.98 mV. In the timing
runs on the second revision's sizes two parts had already left a window at
1.1 V and 85 C (tt, sample 3, at 296.91 mV, and slow_hot, sample 9, moved by
-3.03 mV from its trim). Every start and every 10 ms ramp settles.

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
supply of its fit. Its last run, after the clean-clone CI run of the third
revision, gave:

========  =================  ==========  ===================  ==============  ===============  ========
Corner    VREF at 27 C,      Box TC,     Trimmed at 27 C      Outside 297 to  Worst part,      Codes
          code 0 to 31 (mV)  any code                         303 mV          -20 to 85 C
========  =================  ==========  ===================  ==============  ===============  ========
tt        261.06 to 347.02   23.5 to     298.52 to 301.48 mV  0 of 100,000    0.75% off        12 to 20
                             24.8 ppm/C
slow      281.77 to 374.11   31.8 to     298.60 to 301.40 mV  0 of 100,000    0.79% off        3 to 12
                             36.1 ppm/C
fast      239.41 to 318.16   53.8 to     298.45 to 301.56 mV  0 of 100,000    1.09% off;       22 to 29
                             54.8 ppm/C                                       6,516 beyond 1%
slow_hot  287.22 to 381.07   86.4 to     298.57 to 301.43 mV  0 of 100,000    1.11% off;       1 to 10
                             91.7 ppm/C                                       5,138 beyond 1%
========  =================  ==========  ===================  ==============  ===============  ========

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
the samples themselves.
