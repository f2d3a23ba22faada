# satref

satref is a 300 mV MOS-only voltage reference on IHP SG13G2 for the LDO and
bias generator of a low-power 2.4 GHz transceiver. It runs from 1.1 to 1.32 V
and -20 to 85 C and is trimmed once at 27 C and 1.2 V by five pins. It is a
low-voltage bandgap on a modified beta multiplier: a grounded-source NMOS pair
with drain-side resistors makes a PTAT current, which is mirrored into RP and
summed with the CTAT gate-source voltage of M1 in a resistor divider. All
devices are the kit's sg13_lv MOS, rppd resistors and MIM capacitors.

```
            VDD
  +----------+-----------+-------------+---------------+
 MP1(g)     MP4(g)      MPt(g)        error_amp        startup: senses g,
  | A        |           | Q          (+Z, -X) -> g     sinks current from g
 RS1 RS2    bias leg    MNc <-- bias_ota (+Q, -A)       until the core is live
  |   |     nb, pb       | P
  X   Z                  RP           X -- R2C --+-- R2P -- P
 M1   RB                 |                       N
 (1)  Y                 VSS                      RT (trim0..4)
      M2 (8)                                     VREF -- 2 pF load
                                                 R1 to VSS
```

The design, its equations and the device facts behind every size are in
doc/design.rst, the error budget in doc/error_budget.rst, the review of the
plan in doc/design_review.rst, and the failures met on the way in
doc/failures.rst.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.1 to 1.32 V |
| vss | supply | ground |
| vref | output | 300 mV, for a load of 2 pF and no DC current |
| trim0 to trim4 | input | trim code, trim0 the LSB, a pin at VDD is a 1; VREF rises with the code |

Code 18 is the untrimmed design point. The trim search is run once per part
at 1.2 V and 27 C and picks the code nearest to 300 mV.

## Results

All figures are on the transistor schematic with estimated wire loads (no
layout yet), from `signoff run signoff/satref.toml` (its build/signoff/satref/spec/table.md).
Corners are tt (1.2 V, 27 C), slow (ss, wcs resistors, 1.1 V, -20 C) and
fast (ff, bcs resistors, 1.32 V, 85 C). Rows with mismatch use 40 fixed-seed
samples at each corner.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| trimmed VREF at typical | 297 to 303 mV | 299.94 mV | tt | met |
| trimmed VREF at every corner | 293.5 to 306.5 mV | 298.72 mV | fast | met |
| trimmed VREF, mismatch, 1.1 V, 27 C | 297 to 303 mV | 290.83 mV (4 of 120 outside) | fast, sample 8 | pending |
| untrimmed sigma/mean, 1.1 V, 27 C | at most 1.33% | 4.20% | fast | pending |
| dead-rail start, error at -20 and 85 C, 1.1 V | at most 3% | 4.02% (1 of 240 outside) | slow, 85 C, sample 9 | pending |
| TC after trim, -20 to 85 C | at most 200 ppm/C | 66.6 ppm/C | slow | met |
| line regulation, 1.1 to 1.32 V | at most 2 %/V | 0.44 %/V | slow | met |
| PSRR at 10 kHz, 1.1 V, 2 pF | at least 30 dB | 42.7 dB | slow | met |
| PSRR at 10 kHz (stretch) | at least 40 dB | 42.7 dB | slow | met |
| supply current, tt | at most 10 uA | 8.88 uA | tt | met |
| settling after a 10 us ramp | at most 100 us | 18.3 us | slow | met |
| phase margin, core loop | at least 50 deg | 94.2 deg | fast | met |
| phase margin, mirror loop | at least 50 deg | 69.3 deg | fast | met |
| pair and mirror share of sigma | at most 2.5 mV | 11.49 mV | tt | pending |
| amplifier share of sigma | at most 2.0 mV | 1.84 mV | tt | met |
| resistor share of sigma | at most 1.0 mV | 0.29 mV | tt | met |
| integrated noise, 10 Hz to 100 kHz (stretch) | at most 60 uV | 126.1 uV | tt | missed |
| model against transistors | at most 2 mV | no model yet | | pending |
| own row: largest trim step at the trim point | at most 1.2% | 1.05% | fast | met |
| own row: core-loop gain at 10 kHz | at least 36 dB | 41.0 dB | slow | met |

The verdict of that run is SIGNOFF OPEN: every failing item stands in
signoff/pending with its figure. The untrimmed spread is the main open
problem, and doc/error_budget.rst explains it. The whole of `.ci/run` on a
fresh clone took 4 min 17 s on 8 cores (31 CPU minutes), nearly all of it the
`signoff run`.

![VREF over temperature](doc/vref_temperature.png)
![Untrimmed spread](doc/vref_untrimmed.png)

The plots are written by `make plots` (doc/plots.py) from the logs of the
last `signoff run`.

## Use

The project needs `signoff`, the sign-off command installed on this
machine, together with ngspice 45 and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item
is on the list in signoff/pending.

| Command | What it does |
|---|---|
| `make trim` | installs the Python packages, runs the trim search and VREF at tt, 1.2 V, 27 C, and prints the code and VREF |
| `make test` | installs the Python packages, runs the unit tests, then `signoff run` on every configuration in signoff/ |

CI runs `.ci/run`, which calls `make test` and prints signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block, and the top cell satref.sp |
| benches/ | ngspice decks and the sign-off command benches |
| satref/ | measurement code: trim search, box-method TC, loop gain, settling, noise, ngspice runner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code |
| doc/ | design notes |
