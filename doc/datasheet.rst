satref datasheet
================

satref is a 300 mV voltage reference for IHP SG13G2, made of sg13_lv MOS,
rppd resistors and MIM capacitors only. It runs from 1.1 to 1.32 V and from
-20 to 85 C, and after one trim at 27 C and 1.2 V it holds 300 mV within 1%
at 27 C. Over the whole supply and temperature range every part counted at
tt and slow stays within 1%, but about one in thirteen parts at fast and one
in eight at slow_hot leaves it at one end (Accuracy over the range, below).
It is meant to
feed the LDO and the bias generator of a 2.4 GHz radio. The circuit is a
low-voltage bandgap on a modified beta multiplier: a PTAT current from a
grounded-source NMOS pair is mirrored into a resistor and summed with the
CTAT gate-source voltage of the pair's single device in a resistor divider,
whose series leg carries a 5-bit trim.

Block diagram
-------------

.. code-block:: text

               VDD
     +----------+------------+-------------+------------------+
    MP1(g)     MP4(g)       MPt(g)        error_amp           startup
     | A        |            | Q          (+Z, -X) -> g        (senses g, kicks
    RS1 RS2    bias leg     MNc <-- bias_ota (+Q, -A)          the core awake)
     |   |     nb, pb        | P
     X   Z                  RP            X -- R2C --+-- R2P -- P
    M1   RB                  |                       N
    (1)  Y                  VSS                      RT  <-- trim0..trim4
         M2 (8)                                      VREF
                                                     R1 to VSS

Pins
----

=============  =========  ====================================================
Pin            Type       Function
=============  =========  ====================================================
vdd            supply     1.1 to 1.32 V
vss            ground
vref           output     300 mV after trim; a MOS gate or a capacitor, no DC
                          load (see the output section)
trim0..trim4   input      trim code, trim0 the LSB; a pin at VDD is a 1, at
                          VSS a 0; VREF rises with the code
=============  =========  ====================================================

Operating conditions
--------------------

==========================  ===========================================
Supply                      1.1 to 1.32 V
Temperature                 -20 to 85 C
Trim                        once, at 27 C and 1.2 V
Load on vref                up to 2 pF for the figures below, no DC current
Trim pins                   static logic levels at VDD or VSS
==========================  ===========================================

Electrical characteristics
--------------------------

Each figure comes from the run named beside it. "Sign-off" is
``signoff run signoff/satref.toml`` of the last clean-clone CI run, with the
core, bias_ota and error_amp simulated from their extracted layouts
(capacitance only) and the other three blocks from their schematics. The
corners are tt (1.2 V, 27 C), slow (ss MOS, wcs passives, 1.1 V, -20 C),
fast (ff MOS, bcs passives, 1.32 V, 85 C) and slow_hot (ss MOS, bcs
passives, 1.1 V, 85 C), and rows with mismatch use 40 fixed-seed samples a
corner. "Model" marks a figure of the Verilog-A model, fitted in the same
run.

=====================================  ========  ========  ========  ======  ======================================
Parameter                              Min       Typ       Max       Unit    Source and run
=====================================  ========  ========  ========  ======  ======================================
VREF, trimmed, nominal devices,        298.05    299.49    300.07    mV      extracted; sign-off, trim
each corner's own supply and temp.
VREF, trimmed, mismatch, 1.1 V, 27 C   298.52    299.96    301.34    mV      extracted; sign-off, trim, 160 samples
Untrimmed sigma/mean, 1.1 V, 27 C      0.92      0.95      1.00      %       extracted; sign-off, untrimmed
Temperature coefficient after trim,    17.3      17.3      95.3      ppm/C   extracted; sign-off, tc (box method)
-20 to 85 C
Line regulation, 1.1 to 1.32 V,        0.14      0.17      0.53      %/V     extracted; sign-off, line
-20 and 85 C, code 16
PSRR at 10 kHz, 1.1 V, 2 pF,           41.1      44.2      47.2      dB      extracted; sign-off, psrr
-20 and 85 C
Mean VREF shift, 20 mV of 2.4 GHz      -0.225    -0.179    -0.154    mV      extracted; ``make ripple``, nominal
ripple on the supply, 2 pF                                                   devices (design review)
Supply current, 1.2 V, 27 C, tt                  8.80                uA      extracted; sign-off, current
Supply current, -20 to 85 C, every     6.16                12.08     uA      extracted; sign-off, model (transistor
corner's own supply                                                          operating points)
Settling within 1% after a 10 us       17.9      19.6      24.1      us      extracted; sign-off, settle
supply ramp, code 16
Error of a dead-rail start against     0.008     0.21      0.85      %       extracted; sign-off, startup, 320
the 27 C trimmed value, 1.1 V,                                               starts, 80 a corner
-20 and 85 C
Error after supply ramps of 0.1, 1,    0         0         0.0036    %       extracted; sign-off, ramps, nominal
3 and 10 ms, against the steady                                              devices
supply, 1.1 and 1.32 V, -20 and 85 C
Injector and kick current after a      0.0003    0.12      0.88      nA      extracted; sign-off, ramps
start, nominal devices
Phase margin, core loop, 1.1 and       55.5      61.8      80.3      deg     extracted; sign-off, loops
1.32 V, -20 and 85 C
Phase margin, mirror loop              52.9      62.3      83.8      deg     extracted; sign-off, loops
Output noise, 10 Hz to 100 kHz                   86.8                uVrms   extracted; sign-off, noise (.noise)
Output resistance at the trim code,    466       862       1239      kOhm    model; ``make sweep``, four corners
27 C
Model against transistors, -20 to      0.17      0.30      0.60      mV      model; sign-off, model
85 C, trim code
=====================================  ========  ========  ========  ======  ======================================

Typical values are those of tt, and the mean of tt's conditions where a row
runs at several supplies or temperatures. For the mismatch and start-up rows
the typical value is the mean of the tt samples (40 parts, and 80 starts at
the two temperatures). The supply current across temperature is read from
the transistor operating points of the model bench, which runs the trimmed
reference at eight temperatures at each corner.

The line regulation and settling rows run at code 16, the untrimmed design
point, where only trim4 is high; the line bench ties trim4 to the supply,
the settle bench holds it on a steady source.
Each further trim pin tied to VDD adds the change of its switch's
on-resistance with the supply, so a trimmed part with more pins high, such
as one at the fast corner, has higher line regulation than this row. A part
trimmed at the slow corner settles later than the settling row.

Trim
----

The output rises with the code by 0.8 to 1.1% a step. Trim once at 27 C
and 1.2 V: measure VREF at the end codes, then bisect, and keep the code
whose output is nearest to 300 mV (seven measurements). Code 16 is the
untrimmed design point. At tt the model gives, at 27 C and 1.2 V (``make
sweep`` after the clean-clone CI run of the third revision):

====  =========  ====  =========  ====  =========  ====  =========
Code  VREF (mV)  Code  VREF (mV)  Code  VREF (mV)  Code  VREF (mV)
====  =========  ====  =========  ====  =========  ====  =========
0     261.06     8     278.91     16    299.44     24    323.16
1     263.12     9     281.25     17    302.15     25    326.32
2     265.26     10    283.71     18    304.98     26    329.62
3     267.38     11    286.14     19    307.79     27    332.91
4     269.66     12    288.74     20    310.81     28    336.44
5     271.85     13    291.26     21    313.73     29    339.87
6     274.14     14    293.89     22    316.79     30    343.45
7     276.41     15    296.50     23    319.82     31    347.02
====  =========  ====  =========  ====  =========  ====  =========

At the slow corner the range is 281.8 to 374.1 mV, at slow_hot 287.2 to
381.1 mV (both at 1.1 V) and at the fast corner 239.4 to 318.2 mV (1.32 V).
In the sign-off run the 40 mismatch samples of each corner trimmed to codes
14 to 19 at tt, 5 to 11 at slow, 23 to 28 at fast and 3 to 8 at slow_hot.

Output
------

VREF is the tap of a resistor divider, so its output resistance is high:
862 kOhm at tt (466 to 1239 kOhm over the corners, model, ``make sweep``).
A DC load of R pulls VREF down by about Rout / R, so 0.1% allows no less
than about 1.2 GOhm. Drive the gate of a MOS input (the LDO's error amplifier) or buffer
the output. A load capacitor adds a pole at 1 / (2 pi Rout C), 92 kHz for
the 2 pF of the benches; a larger capacitor lowers the noise bandwidth but
lengthens the settling in proportion (about 5 Rout C to 1%).

Supply rejection and noise
--------------------------

At tt and 1.1 V, with the trim pins held at a steady level, the rejection
at 100 Hz is 65 to 71 dB (85 and -20 C). It rests on the core loop, whose
gain falls above a few kHz. With the pins tied to VDD the ripple also
reaches the gates of the trim switches, and the rejection at 100 Hz is
lower than this. At 10 kHz the rejection is 41.1 dB or more at 1.1 V at
every corner and both temperature ends, and it has a minimum of 21 to
24 dB between 220 and 360 kHz before the output capacitor takes over
(sign-off, psrr, its ac curves). Below about 2 kHz the noise density falls
as one over the square root of frequency, so flicker noise sets most of the
integrated figure.

.. image:: psrr.png
.. image:: noise.png

A transceiver's power amplifier puts its carrier on the supply. With 20 mV
of 2.4 GHz ripple behind 10 Ohm and the 2 pF load, the mean VREF moves by
-0.15 to -0.23 mV over the four corners (nominal devices, ``make ripple``,
outside CI). A 0.9 pF capacitor from the head gate to VDD and 0.6 pF from
each input of the error amplifier to VSS keep the devices that would
rectify the ripple from seeing it.

Temperature and spread
----------------------

.. image:: vref_temperature.png
.. image:: vref_untrimmed.png

Accuracy over the range
~~~~~~~~~~~~~~~~~~~~~~~

Each part is trimmed once at 1.2 V and 27 C and then run at both rails and
both temperature ends. A part counts within 1% only when it lies inside 297
to 303 mV at all four. The counts come from ``make yield`` (300 fixed-seed
parts a corner, extracted core and amplifiers, 56 minutes on 8 cores; error
budget, yield record), and the bound is the one-sided 95% upper bound on
the fraction outside.

========  ======================  =====================  =========  ===========
Corner    Within 1%, 1.1 V, 27 C  Within 1% at all ends  95% bound  Lowest part
========  ======================  =====================  =========  ===========
tt        300 of 300              300 of 300             0.99%      297.64 mV
slow      300 of 300              300 of 300             0.99%      297.30 mV
fast      300 of 300              277 of 300             11%        296.51 mV
slow_hot  300 of 300              264 of 300             16%        296.19 mV
========  ======================  =====================  =========  ===========

The Verilog-A model, fitted at each corner in the same way and trimmed at
each corner's own supply, predicts 6.5% of parts beyond 1% at fast and
5.1% at slow_hot over -20 to 85 C (``make sweep``, 100,000 parts a corner,
31 s on 8 cores), fewer than the count, because it gives every part the
corner's TC and one supply. At the crossing of ff devices with wcs passives
it predicts 72% (``make sweep-crossings``, box TC 136 ppm/C). The accuracy
after the 27 C trim is therefore 1% at 27 C for every part and over the
range at tt and slow, and not yet at fast, slow_hot and the crossings.

Start-up
--------

The start-up cell senses the head gate and sinks current from it while the
core is dead, and pulls the error amplifier's bias until the core is live.
It needs no enable pin, and once the core is live it is off: at the end of
every start the injector and the kick carry at most 10 nA each (own rows of
the sign-off run). The start below is the dead-rail start with the largest
settled error of the sign-off run (10 us supply ramp, every node at 0 V).

.. image:: startup.png

The supply may rise in anything from 10 us to 10 ms. On ramps of 0.1, 1, 3
and 10 ms the output reaches the value it holds on a steady supply at every
corner, at 1.1 and 1.32 V and at -20 and 85 C (nominal devices). Below is
the 10 ms ramp of the sign-off run whose output reached its 1% band latest.
On these slow ramps the injector works weakly while the supply rises and is
released for good (h under 0.1 V) between VDD = 0.66 V (fast, -20 C) and
0.91 V (slow_hot, -20 C); at tt and fast, 85 C the core starts before h
reaches 0.14 V. The output reaches its 1% band between VDD = 0.78 V (fast, -20 C)
and 0.98 V (slow_hot, 85 C, on the way to 1.32 V).

.. image:: startup_ramp.png

Layout
------

=========  ==========  ========================================
Cell       Area        Contents
=========  ==========  ========================================
core       8076 um2    pair (3 x 3 common-centroid composite
                       array), head array, RS1, RS2, RB, bias leg,
                       MIM capacitors from g to VDD and from X
                       and Z to VSS
error_amp  2378 um2    two-stage Miller OTA
bias_ota   1746 um2    five-transistor OTA with output RC
=========  ==========  ========================================

ptat_mirror, divider and startup are not drawn yet. Each drawn cell passes
the kit's KLayout DRC with zero errors and matches its schematic in LVS.

.. image:: layout_core.png
.. image:: layout_error_amp.png
.. image:: layout_bias_ota.png

Behavioural model
-----------------

veriloga/satref.va has the pins of the top cell and is compiled with
OpenVAF (``make model``). It is a network of M1 and M2 as exponential
devices, RB, the branch current copied into P with RP, the two summing arms,
the trimmed leg with its five switches and R1, so the loading of X and P by
the divider, the code and the output resistance come out of the network.
Its parameters are fitted at each corner from block simulations of the same
netlist, and at the trim code it agrees with the transistors within
0.30 mV at tt, 0.17 mV at slow, 0.60 mV at fast and 0.31 mV at slow_hot
from -20 to 85 C (sign-off, model). The parameter defaults in the module
are no fitted set, and with them the model does not agree with the
transistors. Use the card of the corner instead: the model bench of the
sign-off run writes it to build/signoff/satref/spec/model/CORNER/model.card,
a ``.model sref satref`` line fitted at that corner's supply and trim code
(``signoff sim signoff/satref.toml model --corner CORNER`` writes one
corner's card under build/signoff/satref.sim.model/).
The model holds the supply at the value of its fit, so it carries neither
line regulation nor supply rejection. Its start-up is a term that pushes the
loop out of the dead state well below the fitted current, not the start-up
cell's transient.

Unmet figures
-------------

===================================================  ==========  ===========
Figure                                               Limit       Best
===================================================  ==========  ===========
Output noise, 10 Hz to 100 kHz (stretch)             60 uVrms    86.8 uVrms
===================================================  ==========  ===========

Every other row of the specification, and every own row, is met at the four
corners in the sign-off run of the clean-clone CI run named in the README
(commit be2c15a). Every start fires the injector at most once.
