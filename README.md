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

RESULTS_TABLE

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
