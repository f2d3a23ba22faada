# satref

satref is a 300 mV MOS-only voltage reference on IHP SG13G2 for the LDO and
bias generator of a low-power 2.4 GHz transceiver. It runs from 1.1 to 1.32 V
and -20 to 85 C and is trimmed once at 27 C and 1.2 V by five pins. It is a
low-voltage bandgap on a modified beta multiplier: a grounded-source NMOS pair
with drain-side resistors makes a PTAT current, which is mirrored into RP and
summed with the CTAT gate-source voltage of M1 in a resistor divider. All
devices are the kit's sg13_lv MOS, rppd resistors and MIM capacitors. M1 and
each of the eight M2 units are composites of five levels of five
4 um / 0.3 um fingers, so the pair keeps the short-channel threshold that
300 mV needs and still matches to 0.73 mV.

```
            VDD
  +----------+-----------+-------------+---------------+
 MP1(g)     MP4(g)      MPt(g)        error_amp        startup: senses g,
  | A        |           | Q          (+Z, -X) -> g     sinks current from g
 RS1 RS2    bias leg    MNc <-- bias_ota (+Q, -A)       and pulls pb until
  |   |     nb, pb       | P                            the core is live
  X   Z                  RP           X -- R2C --+-- R2P -- P
 M1   RB                 |                       N
 (1)  Y                 VSS                      RT (trim0..4)
      M2 (8)                                     VREF -- 2 pF load
                                                 R1 to VSS
```

The datasheet for a designer who integrates satref is doc/datasheet.rst.
The design, its equations, the device facts behind every size and the
behavioural model are in doc/design.rst, the error budget, the yield record
and the model's prediction in doc/error_budget.rst, the review of the plan
and the crossing runs in doc/design_review.rst, and the failures met on the
way in doc/failures.rst.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.1 to 1.32 V |
| vss | supply | ground |
| vref | output | 300 mV, for a load of 2 pF and no DC current |
| trim0 to trim4 | input | trim code, trim0 the LSB, a pin at VDD is a 1; VREF rises with the code |

Code 16 is the untrimmed design point, the typical part's trim. The trim search is run once per part
at 1.2 V and 27 C and picks the code nearest to 300 mV.

## Results

Every figure below comes from `signoff run signoff/satref.toml` of the last
clean-clone CI run (its build/signoff/satref/spec/table.md and values.csv),
on the third revision's operating point, with the core, bias_ota and
error_amp simulated from their extracted layouts (capacitance only) and
ptat_mirror, divider and startup from their schematics with estimated wire
loads. The sign-off table writes "on the schematic" on every row because
three leaves have no layout; the run's own note names them. Corners are tt
(1.2 V, 27 C), slow (ss, wcs passives, 1.1 V, -20 C), fast (ff, bcs
passives, 1.32 V, 85 C) and slow_hot (ss, bcs passives, 1.1 V, 85 C). Rows
with mismatch use 40 fixed-seed samples at each corner.

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| trimmed VREF at typical | 297 to 303 mV | 299.49 mV | tt | extracted | met |
| trimmed VREF at every corner | 293.5 to 306.5 mV | 298.05 mV | fast | extracted | met |
| trimmed VREF, mismatch, 1.1 V, 27 C | 297 to 303 mV | 298.52 mV (160 of 160 inside) | tt, sample 14 | extracted | met |
| untrimmed sigma/mean, 1.1 V, 27 C | at most 1.33% | 1.00% | fast | extracted | met |
| dead-rail start, error at -20 and 85 C, 1.1 V | at most 3% | 0.85% (320 of 320 inside) | slow_hot, -20 C, sample 32 | extracted | met |
| TC after trim, -20 to 85 C | at most 200 ppm/C | 95.3 ppm/C | slow_hot | extracted | met |
| line regulation, 1.1 to 1.32 V, -20 and 85 C, code 16 | at most 2 %/V | 0.53 %/V | fast, 85 C | extracted | met |
| PSRR at 10 kHz, 1.1 V, 2 pF, -20 and 85 C | at least 30 dB | 41.08 dB | slow, -20 C | extracted | met |
| PSRR at 10 kHz (stretch) | at least 40 dB | 41.08 dB | slow, -20 C | extracted | met |
| supply current, tt | at most 10 uA | 8.80 uA | tt | extracted | met |
| settling after a 10 us ramp, code 16 | at most 100 us | 24.1 us | slow | extracted | met |
| phase margin, core loop, 1.1 and 1.32 V, -20 and 85 C | at least 50 deg | 55.5 deg | fast, 1.32 V, -20 C | extracted | met |
| phase margin, mirror loop, 1.1 and 1.32 V, -20 and 85 C | at least 50 deg | 52.9 deg | slow_hot, 1.32 V, -20 C | extracted | met |
| pair and mirror share of sigma | at most 2.5 mV | 2.07 mV | tt | extracted | met |
| amplifier share of sigma | at most 2.0 mV | 1.46 mV | tt | extracted | met |
| resistor share of sigma | at most 1.0 mV | 0.31 mV | tt | extracted | met |
| integrated noise, 10 Hz to 100 kHz (stretch) | at most 60 uV | 86.8 uV | tt | extracted | missed, pending |
| model against transistors, -20 to 85 C, trim code | at most 2 mV | 0.595 mV | fast | model and extracted | met |
| own row: largest trim step at the trim point | at most 1.2% | 1.01% | fast | extracted | met |
| own row: core-loop gain at 10 kHz | at least 36 dB | 38.4 dB | slow | extracted | met |
| own row: MP1's Vsd, 1.1 V, -20 and 85 C, 40 samples | at least 300 mV | 303.1 mV | slow_hot, 85 C, sample 36 | extracted | met |
| own row: MNc's Vds, 1.1 V, -20 and 85 C, 40 samples | at least 150 mV | 157.1 mV | fast, 85 C, sample 13 | extracted | met |
| own row: core-loop gain at 10 kHz, 1.1 V, -20 and 85 C, 40 samples | at least 36 dB | 37.0 dB | slow, -20 C, sample 10 | extracted | met |
| own row: codes between the trim code and the nearer end, 27 C, 40 samples | at least 2 | 3 | fast, sample 16 | extracted | met |
| own row: output at the top code, 1.2 V, 27 C, 40 samples | at least 303 mV | 309.2 mV | fast, sample 20 | extracted | met |
| own row: TC of the model after trim | at most 200 ppm/C | 86.7 ppm/C | slow_hot | model | met |
| own row: settled error after supply ramps of 0.1 to 10 ms, 1.1 and 1.32 V, -20 and 85 C | at most 1% | 0.0036% (16 of 16 settled) | slow_hot, 1.1 V, 85 C | extracted | met |
| own row: injector and kick current at the end of every ramp | at most 10 nA | 0.88 nA | fast, 1.32 V, 85 C | extracted | met |
| own row: injector and kick current after the starts, 40 samples, 1.32 V, -20 C | at most 10 nA | 0.018 nA | fast, sample 6 | extracted | met |
| own row: injector firings in each start, 40 samples, 1.1 V, -20 and 85 C | at most 1 | 1 (320 of 320) | every corner | extracted | met |
| own row: injector firings in the starts of the release row | at most 1 | 1 | fast, 1.32 V, -20 C | extracted | met |
| own row: largest V(Z) - V(X) over the PSRR ripple record, 1.1 V, -20 and 85 C | at most 5 mV | 0.63 mV | fast, 85 C | extracted | met |
| own row: smallest VDD - V(g) over the PSRR ripple record | at least 0.25 V | 0.576 V | fast, -20 C | extracted | met |
| own row: supply current over the PSRR ripple record | 3 to 30 uA | 6.15 to 11.90 uA | slow, -20 C; fast, 85 C | extracted | met |
| own row: PSRR ac curve against the ripple at 10 kHz | at most 0.5 dB | 0.014 dB | slow_hot, 85 C | extracted | met |

Line regulation and settling are measured at code 16, where only trim4 is
high (tied to the supply on the line bench). Each further trim pin tied to
VDD adds the change of its switch's on-resistance with the supply, so a
trimmed part with more pins high, such as one at the fast corner, has
higher line regulation than its row, and a part trimmed at the slow corner
settles later than the settling row.

The rows hold the trimmed output at 27 C. Over the whole range, `make yield`
counts 300 parts a corner, each trimmed once and run at both rails and both
temperature ends: every part at tt and slow stays inside 297 to 303 mV at
all four ends, but 23 of 300 at fast and 36 of 300 at slow_hot leave it at
one end, down to 296.19 mV (doc/error_budget.rst, yield record).

Our own row on 2.4 GHz supply ripple does not fit in CI (about 20 minutes a
corner on one thread), so `make ripple` runs it outside CI: with 20 mV of
2.4 GHz ripple on the supply the mean VREF moves by -0.179 mV at tt,
-0.225 mV at slow, -0.154 mV at fast and -0.199 mV at slow_hot against
0.3 mV, on the extracted cells with nominal devices (its record, with the
command, is the section on supply ripple at 2.4 GHz in doc/design_review.rst).

"Extracted" means the run simulated the extracted core, bias_ota and error_amp
with the schematics of the other three leaves. The specification states the
supply current on the schematic: with every block from its schematic the same
bench gives 8.82 uA at tt (`signoff sim signoff/satref.toml current --corner
tt --schematic --samples 0`).

"Model and extracted" compares the Verilog-A model, fitted in the same run
from block simulations of the extracted netlists, with the whole reference
on those netlists (see the behavioural model in doc/design.rst).

The run ends SIGNOFF PASS: every row of the specification and every own row
is met at the four corners. The noise stretch row, which gates nothing, is
missed and stays listed in signoff/pending with its figure. Every start
fires the injector at most once since a Miller capacitor across the start-up cell's
inverter damps the loop that holds g while the error amplifier takes over;
before it, slow_hot, -20 C, sample 34 fired twice while the supply ramped
(design notes on failures).

Three planted circuit faults run in this configuration, and all three are
caught. R2P drawn at RP's width of 1 um fails the model's TC row, because
the model takes its divider from the same netlist and follows the slip (472
to 550 ppm/C). A one-device start-up sense pull-down keeps the injector on
and is caught by the release row (3172 to 3612 nA against 10 nA). The same
patch aimed at the PSRR row leaves the core loop open at -20 C (V(Z) - V(X)
9 to 21 mV), and the PSRR bench, which now gives its figures on every
record, reads 10.6 to 12.4 dB there against 30 dB.

The drawn cells each have a configuration of kind analog, and each of those
runs ends SIGNOFF PASS with zero DRC errors and an LVS match:

| Cell | Area | Limit | Extracted MOS | Own row of the block |
|---|---|---|---|---|
| core | 8076 um2 | 10000 um2 | 301 | MP1 Vsd at 1.1 V, 85 C, 40 samples: at least 328 mV (limit 300 mV) |
| error_amp | 2378 um2 | 2500 um2 | 17 | input offset sigma 0.66 mV (limit 0.7 mV), DC gain at least 78.7 dB (limit 60 dB) |
| bias_ota | 1746 um2 | 2500 um2 | 15 | systematic offset at 0.85 V inputs, 1.1 V: 4.8 mV (limit 6 mV) |

The core's configuration also carries the planted layout fault (one pair
level left unstrapped), which its LVS catches. The project's own rule script
(`make rules`) measures LU.b and the wide-metal spacing on the three GDS files
and finds no violation; the farthest N+ point from a substrate tie is
13.5 um (error_amp).

![VREF over temperature](doc/vref_temperature.png)
![Untrimmed spread](doc/vref_untrimmed.png)
![Start on a 10 ms supply ramp](doc/startup_ramp.png)
![Core layout](doc/layout_core.png)

The plots are written by `make datasheet` (scripts/plots.py, and layout/png.py
for the layout pictures) from the logs of the last `signoff run`.

## Sign-off time

CI time: 2785 s. That is the line `.ci/run` printed on a clean clone of
commit be2c15a with an empty HOME on 8 cores (46 minutes, over the budget
of 35). The satref run took 1999 s for its rows and 649 s for its planted
faults; the cell configurations, the unit tests and the rule check take the
rest. Its runs are those of the clean-clone run of commit 63e4383 below,
whose `.ci/run` printed `CI time: 1858 s` (31 minutes): commit be2c15a
changes documents and a comment only, and both runs made the same 1110 row
runs and 52 fault runs and gave the same worst figure on every row. Each
bench's median run took 1.1 to 1.7 times as long and the cells' DRC 1.4 to
2 times, so the machine of this run is slower: the line bench's deck at
fast, 85 C took 20.5 s alone on it while it was idle, against a median of
15.4 s for the line bench with eight runs at a time in the run of 63e4383.
The profile of this run:

Checks of satref (seconds): spec 1999, faults 649

| Bench | Runs | Median (s) | Longest (s) | Core-seconds | Share |
| --- | --- | --- | --- | --- | --- |
| startup | 360 | 24.7 | 65.3 | 8923 | 56% |
| headroom | 320 | 4.5 | 29.2 | 2563 | 16% |
| ramps | 16 | 128.3 | 147.1 | 2062 | 13% |
| trim | 164 | 4.4 | 64.2 | 803 | 5% |
| budget | 40 | 7.4 | 10.5 | 309 | 2% |
| untrimmed | 160 | 1.8 | 10.7 | 307 | 2% |
| loops | 20 | 7.3 | 37.4 | 253 | 2% |
| line | 8 | 24.2 | 26.7 | 188 | 1% |
| model | 4 | 38.1 | 50.1 | 156 | 1% |
| settle | 4 | 21.8 | 26.2 | 87 | 1% |
| tc | 4 | 19.9 | 27.8 | 79 | 0% |
| psrr | 8 | 5.1 | 14.9 | 59 | 0% |
| current | 1 | 12.6 | 12.6 | 13 | 0% |
| noise | 1 | 1.3 | 1.3 | 1 | 0% |
| all rows | 1110 |  |  | 15803 | 1975 s on 8 cores |

| Fault | Runs | Median (s) | Core-seconds | Span (s) |
| --- | --- | --- | --- | --- |
| divider_r2p_width | 4 | 44.9 | 178 | 110 |
| startup_pulldown_release | 40 | 25.3 | 1263 | 649 |
| startup_single_pulldown | 8 | 6.1 | 55 | 34 |

Checks of core (seconds): drc 10, lvs 1, pex 1, spec 84, faults 6

| Bench | Runs | Median (s) | Longest (s) | Core-seconds | Share |
| --- | --- | --- | --- | --- | --- |
| dc | 160 | 3.7 | 14.2 | 634 | 100% |
| all rows | 160 |  |  | 634 | 79 s on 8 cores |

| Fault | Runs | Median (s) | Core-seconds | Span (s) |
| --- | --- | --- | --- | --- |
| pair_level_unstrapped | 0 |  | 0 | 6 |

Checks of error_amp (seconds): drc 10, spec 16

| Bench | Runs | Median (s) | Longest (s) | Core-seconds | Share |
| --- | --- | --- | --- | --- | --- |
| dc | 44 | 2.4 | 5.6 | 113 | 100% |
| all rows | 44 |  |  | 113 | 14 s on 8 cores |

Checks of bias_ota (seconds): drc 8, spec 2

| Bench | Runs | Median (s) | Longest (s) | Core-seconds | Share |
| --- | --- | --- | --- | --- | --- |
| dc | 4 | 1.7 | 1.8 | 7 | 100% |
| all rows | 4 |  |  | 7 | 1 s on 8 cores |

The rows run on 8 workers and the planted faults after them, so the rows
cost core-seconds and the faults the span of the slowest. `python3 -m
scripts.profile build/signoff/satref build/signoff/core
build/signoff/error_amp build/signoff/bias_ota` writes the profile of a run
from its run folders: runs, the median and longest time a run and the
core-seconds of each bench and fault. Before the cheaper runs, the
clean-clone run of commit 1c16645 (the third revision as landed, `CI time:
3229 s`) gave, by the same script from its run folders, which were not kept:

| Bench | Runs | Median (s) | Core-seconds |
| --- | --- | --- | --- |
| startup | 360 | 26.3 | 9983 |
| headroom | 320 | 3.5 | 3615 |
| trim | 164 | 9.6 | 1760 |
| ramps | 16 | 105.3 | 1649 |
| loops | 20 | 4.7 | 309 |
| budget | 40 | 6.0 | 240 |
| model | 4 | 59.5 | 231 |
| untrimmed | 160 | 1.1 | 204 |
| line | 8 | 15.1 | 126 |
| tc | 4 | 28.3 | 111 |
| settle | 4 | 14.6 | 58 |
| psrr | 8 | 3.1 | 51 |
| current | 1 | 9.6 | 10 |
| noise | 1 | 1.0 | 1 |
| all rows | 1110 | | 18346 (spec check 2317 s) |
| fault divider_r2p_width | 4 | 40.8 | 172 (122 s span) |
| fault startup_pulldown_release | 40 | 33.2 | 1530 (773 s span) |
| fault startup_single_pulldown | 8 | 3.0 | 41 (26 s span) |

The run of commit 63e4383, on the machine of that run, with the cell
configurations:

Checks of satref (seconds): spec 1301, faults 465

| Bench | Runs | Median (s) | Longest (s) | Core-seconds | Share |
| --- | --- | --- | --- | --- | --- |
| startup | 360 | 15.5 | 52.5 | 5756 | 56% |
| headroom | 320 | 2.9 | 20.8 | 1740 | 17% |
| ramps | 16 | 79.0 | 96.6 | 1269 | 12% |
| trim | 164 | 2.9 | 32.8 | 515 | 5% |
| budget | 40 | 6.2 | 7.9 | 250 | 2% |
| untrimmed | 160 | 1.1 | 4.5 | 182 | 2% |
| loops | 20 | 5.2 | 22.0 | 179 | 2% |
| line | 8 | 15.4 | 16.7 | 122 | 1% |
| model | 4 | 30.4 | 36.7 | 119 | 1% |
| tc | 4 | 14.2 | 19.4 | 58 | 1% |
| settle | 4 | 14.1 | 14.2 | 56 | 1% |
| psrr | 8 | 3.5 | 9.4 | 39 | 0% |
| current | 1 | 10.2 | 10.2 | 10 | 0% |
| noise | 1 | 1.2 | 1.2 | 1 | 0% |
| all rows | 1110 |  |  | 10297 | 1287 s on 8 cores |

| Fault | Runs | Median (s) | Core-seconds | Span (s) |
| --- | --- | --- | --- | --- |
| divider_r2p_width | 4 | 27.9 | 115 | 72 |
| startup_pulldown_release | 40 | 18.4 | 910 | 465 |
| startup_single_pulldown | 8 | 3.9 | 40 | 24 |

Checks of core (seconds): drc 7, lvs 1, pex 1, spec 56, faults 4

| Bench | Runs | Median (s) | Longest (s) | Core-seconds | Share |
| --- | --- | --- | --- | --- | --- |
| dc | 160 | 2.5 | 9.4 | 430 | 100% |
| all rows | 160 |  |  | 430 | 54 s on 8 cores |

| Fault | Runs | Median (s) | Core-seconds | Span (s) |
| --- | --- | --- | --- | --- |
| pair_level_unstrapped | 0 |  | 0 | 3 |

Checks of error_amp (seconds): drc 5, spec 12

| Bench | Runs | Median (s) | Longest (s) | Core-seconds | Share |
| --- | --- | --- | --- | --- | --- |
| dc | 44 | 1.6 | 4.0 | 82 | 100% |
| all rows | 44 |  |  | 82 | 10 s on 8 cores |

Checks of bias_ota (seconds): drc 5, spec 2

| Bench | Runs | Median (s) | Longest (s) | Core-seconds | Share |
| --- | --- | --- | --- | --- | --- |
| dc | 4 | 1.2 | 1.3 | 5 | 100% |
| all rows | 4 |  |  | 5 | 1 s on 8 cores |

The start-up bench fell from 9983 to 5756 core-seconds because each run now
searches its trim on one sweep of all 32 codes in one process, instead of
seven operating points each in its own process, and its two starts solve
with KLU. The transient fallback of an operating point steps at 1 us instead
of 0.1 us, which Newton polishes to the same solution and which the slow
corners at -20 C take in every headroom and loops run. No sample, corner,
supply or temperature was dropped, and every figure of the run before is met
again within 0.007 mV on the same seeds. doc/signoff_cost.rst gives the
comparison, and the copies that chatter or ring, on which each coarser
setting was tried and why the starts keep their 0.1 us step. The start-up
cell's Miller capacitor, added after that comparison, made the starts about
a tenth slower (5060 core-seconds in the clean-clone run of commit f94777b,
before it) and the release fault's span 465 s instead of 290 s. It moved
the start-up figures by at most 0.0003% in settled error and 0.14 nA in
release current on the same seeds (`signoff sim signoff/satref.toml
startup` before and after, compared by `python3 -m scripts.compare_runs`),
and the settling row from
24.3 to 24.1 us. The longest starts (52 s, slow_hot, sample 20) are those
whose code sweep fell back to solving each code alone.

## Use

The project needs `signoff`, the sign-off command installed on this
machine, together with ngspice 45, OpenVAF, KLayout with the kit's PCells and the IHP
SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Only a `signoff run` whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item
is on the list in signoff/pending.

| Command | What it does |
|---|---|
| `make trim` | installs the Python packages, runs the trim search and VREF at tt, 1.2 V, 27 C, and prints the code and VREF |
| `make layout` | draws core, bias_ota and error_amp into build/gds/ |
| `make model` | compiles the Verilog-A model with OpenVAF into build/model/ |
| `make rules` | runs the project's own LU.b and wide-metal spacing check on the drawn cells |
| `make test` | installs the Python packages, runs the unit tests and the rule check, then `signoff run` on every configuration in signoff/ |
| `make crossings` | runs the shortest benches at the crossings of the specification's ranges and writes doc/crossings_table.rst from their values (outside CI) |
| `make yield` | counts fixed-seed parts, each trimmed once and simulated at 1.1 V, 27 C and at both rails and temperature ends, the dead-rail starts at slow_hot and the 10 ms supply ramp, and writes doc/yield_table.rst from their values (outside CI; the counts are make variables, see the error budget) |
| `make ripple` | runs the 2.4 GHz supply-ripple record at every corner, about 20 minutes a corner (outside CI; its last run is in the design review) |
| `make sweep` | fits the model at every corner and writes VREF at every code over temperature, with the trimmed spread it predicts (outside CI, after a `signoff run`) |
| `make sweep-crossings` | the same at the crossings ff with wcs passives and ss with bcs passives (outside CI, after a `signoff run`) |
| `make datasheet` | redraws the datasheet's plots from the logs of the last `signoff run` |

CI runs `.ci/run`, which calls `make test` and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block, and the top cell satref.sp |
| layout/ | the klayout.db script that draws the three cells, its helpers, the picture script and the LU.b and wide-metal rule check |
| veriloga/ | the Verilog-A model of the top cell |
| benches/ | ngspice decks and the sign-off command benches |
| satref/ | measurement code: trim search, box-method TC, loop gain, waveforms, ngspice runner, model fit, spread prediction |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests of the measurement code and the scripts, their small inputs in tests/cases/ (with the copies that chatter or ring in tests/cases/tried/), and the planted faults in tests/faults/ |
| scripts/ | the datasheet's plot script, the network plan of the operating point, the script that writes the crossing and yield tables, and the run profile and comparison scripts |
| doc/ | datasheet, design notes, the sign-off cost, plots, and the tables that the record script writes |
