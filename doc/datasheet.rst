satref datasheet
================

satref is a 300 mV voltage reference for IHP SG13G2, made of sg13_lv MOS,
rppd resistors and MIM capacitors only. It runs from 1.1 to 1.32 V and from
-20 to 85 C, and after one trim at 27 C and 1.2 V it holds 300 mV within 1%
at 27 C. How many parts stay within 1% over the whole supply and temperature
range is counted in the yield record of the error budget. It is meant to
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

The table below still holds the second revision's figures (clean-clone CI
run on commit a75f0bb). The third revision's operating point, with its head
room, trim range and 2.4 GHz ripple figures, is in the design notes and the
design review until its own clean-clone run has finished.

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
VREF, trimmed, nominal devices,        297.49    300.34    300.70    mV      extracted; sign-off, trim
each corner's own supply and temp.
VREF, trimmed, mismatch, 1.1 V, 27 C   298.37    300.00    301.39    mV      extracted; sign-off, trim, 160 samples
Untrimmed sigma/mean, 1.1 V, 27 C      0.82      0.89      0.96      %       extracted; sign-off, untrimmed
Temperature coefficient after trim,    18.8      18.8      45.5      ppm/C   extracted; sign-off, tc (box method)
-20 to 85 C
Line regulation, 1.1 to 1.32 V,        0.30      0.69      3.43      %/V     extracted; sign-off, line; the maximum
-20 and 85 C                                                                 (slow_hot, 85 C) misses the 2 %/V limit
PSRR at 10 kHz, 1.1 V, 2 pF,           27.0      41.7      50.2      dB      extracted; sign-off, psrr; the minimum
-20 and 85 C                                                                 (slow_hot, 85 C) misses the 30 dB limit
Supply current, 1.2 V, 27 C, tt                  8.84                uA      extracted; sign-off, current
Supply current, -20 to 85 C, every     6.33                12.00     uA      extracted; sign-off, model (transistor
corner's own supply                                                          operating points)
Settling within 1% after a 10 us       15.0      17.0      19.2      us      extracted; sign-off, settle
supply ramp
Error of a dead-rail start against     0.003     0.23      1.34      %       extracted; sign-off, startup, 320
the 27 C trimmed value, 1.1 V,                                               starts, 80 a corner
-20 and 85 C
Error after supply ramps of 0.1, 1,    0         0.0001    0.0016    %       extracted; sign-off, ramps, nominal
3 and 10 ms, against the steady                                              devices
supply, 1.1 and 1.32 V, -20 and 85 C
Injector and kick current after a      0.0003    0.12      0.89      nA      extracted; sign-off, ramps
start, nominal devices
Phase margin, core loop, 1.1 and       83.4      96.6      108.6     deg     extracted; sign-off, loops
1.32 V, -20 and 85 C
Phase margin, mirror loop              64.3      79.5      100.7     deg     extracted; sign-off, loops
Output noise, 10 Hz to 100 kHz                   80.0                uVrms   extracted; sign-off, noise (.noise)
Output resistance at the trim code,    442       751       1043      kOhm    model; ``make sweep``, three corners
27 C
Model against transistors, -20 to      0.051     0.065     0.257     mV      model; sign-off, model
85 C, trim code
=====================================  ========  ========  ========  ======  ======================================

Typical values are those of tt, and the mean of tt's conditions where a row
runs at several supplies or temperatures. For the mismatch and start-up rows
the typical value is the mean of the tt samples (40 parts, and 80 starts at
the two temperatures). The supply current across temperature is read from
the transistor operating points of the model bench, which runs the trimmed
reference at eight temperatures at each corner.

Trim
----

The output rises with the code by 0.8 to 1.1% a step. Trim once at 27 C
and 1.2 V: measure VREF at the end codes, then bisect, and keep the code
whose output is nearest to 300 mV (seven measurements). Code 16 is the
untrimmed design point. At tt the model gives, at 27 C and 1.2 V (``make
sweep``):

====  =========  ====  =========  ====  =========  ====  =========
Code  VREF (mV)  Code  VREF (mV)  Code  VREF (mV)  Code  VREF (mV)
====  =========  ====  =========  ====  =========  ====  =========
0     256.10     8     274.05     16    294.78     24    318.81
1     258.16     9     276.40     17    297.51     25    322.00
2     260.31     10    278.88     18    300.37     26    325.36
3     262.44     11    281.31     19    303.21     27    328.68
4     264.74     12    283.96     20    306.28     28    332.30
5     266.93     13    286.49     21    309.22     29    335.76
6     269.24     14    289.14     22    312.32     30    339.42
7     271.51     15    291.77     23    315.38     31    343.04
====  =========  ====  =========  ====  =========  ====  =========

At the slow corner the range is 276.6 to 369.9 mV and at the fast corner
234.8 to 314.5 mV, so the trim codes move to 6 to 13 and 23 to 30 for the
spread that mismatch gives.

Output
------

VREF is the tap of a resistor divider, so its output resistance is high:
751 kOhm at tt (442 to 1043 kOhm over the corners, model). A DC load of R
pulls VREF down by about Rout / R, so 0.1% allows no less than about
1 GOhm. Drive the gate of a MOS input (the LDO's error amplifier) or buffer
the output. A load capacitor adds a pole at 1 / (2 pi Rout C), 106 kHz for
the 2 pF of the benches; a larger capacitor lowers the noise bandwidth but
lengthens the settling in proportion (about 5 Rout C to 1%).

Supply rejection and noise
--------------------------

At tt the rejection at low frequency is about 58 dB. It rests on the core
loop, whose gain falls above a few kHz. At 10 kHz it is 43.9 dB or more at
1.1 V, and at tt it has a minimum near 24 dB around 400 kHz before the
output capacitor takes over. Below about 2 kHz the noise density falls as
one over the square root of frequency, so flicker noise sets most of the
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
The injector works weakly while VDD is below about 0.6 V and is released
there. The output reaches its 1% band between VDD = 0.85 V (fast, -20 C)
and 1.08 V (slow_hot, 85 C, on the way to 1.32 V).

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
0.30 mV at tt, 0.18 mV at slow, 0.60 mV at fast and 0.31 mV at slow_hot
from -20 to 85 C (``signoff sim signoff/satref.toml model``, third
revision).
The model holds the supply at the value of its fit, so it carries neither
line regulation nor supply rejection. Its start-up is a term that pushes the
loop out of the dead state well below the fitted current, not the start-up
cell's transient.

Unmet figures
-------------

===================================================  ==========  ===========
Figure                                               Limit       Best
===================================================  ==========  ===========
Output noise, 10 Hz to 100 kHz (stretch)             60 uVrms    80.0 uVrms
PSRR at 10 kHz at ss, 1.1 V, 85 C with bcs passives  30 dB       27.0 dB
(a crossing outside the sign-off corners)                        (28.6 dB in
                                                                 a trial)
===================================================  ==========  ===========

The second case is run outside CI (``make crossings``); three recorded
attempts to mend it are in the design review.
