satref design
=============

satref is a 300 mV reference built on a modified beta multiplier. Two
grounded-source sg13_lv_nmos devices, M1 (one unit) and M2 (eight units),
carry the same current I because the error amplifier forces V(X) = V(Z) across
two matched rppd resistors RS1 and RS2 fed by one PMOS head. RB sits between Z
and the drain of M2, so

.. code-block:: text

   I RB = dVgs = Vgs1(I) - Vgs2(I)

The PTAT transfer mirror copies half of the head current into RP through the
pass device MNc, whose gate the bias amplifier drives so that V(Q) = V(A) and
the two PMOS heads see the same Vsd. V_P = I_P RP then tracks dVgs, with the
resistor temperature coefficient cancelled because RB and RP are both rppd.

The divider sums the CTAT gate-source voltage V_C = V(X) with V_P. Two fixed
arms, R2C from X and R2P from P, meet at the summing node N. From N a trimmed
series leg RT reaches VREF, and a fixed R1 runs from VREF to ground:

.. code-block:: text

   S    = (V_C / R2C + V_P / R2P) / (1 / R2C + 1 / R2P)      Thevenin voltage of the arms
   VREF = S R1 / (R1 + R2C || R2P + RT)
   zero TC:   (R2P / (R2C + R2P)) dV_C/dT + (R2C / (R2C + R2P)) dV_P/dT = 0

The zero-TC condition holds R2C/R2P only, so the trim scales a sum that is
already flat, whatever process shift it cancels. Putting the trim in series
above R1, rather than in R1 itself, makes the steps nearly uniform: a change
dRT moves VREF by dRT / (R1 + R2C || R2P + RT), which stays between 0.8% and
1.1% of VREF over the 32 codes. The output rises with the code.

Device facts
------------

Block simulations at tt, 27 C, with the kit's own model cards
(the threshold is the gate voltage at 100 nA x W/L, Vds = 0.6 V):

==========  ======  ======  ======  ======  ======  ======  ======
L (um)      0.13    0.2     0.3     0.5     1       2       10
Vth (mV)    390     312     264     226     195     176     147
==========  ======  ======  ======  ======  ======  ======  ======

The long-channel threshold is near 0.15 V, and the short-channel halo lifts it
to 0.39 V. What matters for a bandgap is the 0 K intercept of V_C along the
core's own PTAT-like bias, E = V_C + |dV_C/dT| / alpha_P, where alpha_P is
the relative slope of V_P. Since S = w E for a zero-TC weight w, VREF = 300 mV
needs E well above 0.35 V, or V_P grows beyond the headroom at 1.1 V. We ran
the whole core with M1 and M2 at many sizes (tt, -20 to 85 C, fresh operating
point at each temperature):

=============  ========  ============  ===============  =========
M1 (W/L, um)   V_C (mV)  dV_C/dT       alpha_P (ppm/K)  E (V)
=============  ========  ============  ===============  =========
2 / 4          345       +0.19 mV/K    5460             none
8 / 2          222       -0.48 mV/K    4008             0.34
16 / 2         181       -0.62 mV/K    3134             0.38
4 / 0.3        269       -0.67 mV/K    3619             0.45
4 / 0.2        301       -0.68 mV/K    3479             0.50
=============  ========  ============  ===============  =========

A long device in moderate inversion has a high V_C, but the beta multiplier
then runs its current up like 1/mobility, and V_C stops falling with
temperature. Long devices in weak inversion have a low intercept. Short
devices keep both, at the cost of matching: M1 at 4 um / 0.3 um has
1.2 um2 and a threshold sigma of 3.6 mV (A_VT = 3.9 mV um). We chose
4 um / 0.3 um. At fixed current the corners shift V_C by +52 mV (ss) and
-48 mV (ff), more than the 30 mV first estimated, and at ff, 85 C, 1.1 V the
in-circuit Vgs2 is 117 mV, below the 5 VT (154 mV) we want for M2 to stay
saturated in weak inversion with margin.

The chosen devices, measured alone (M1 and eight M2 units at 1.43 uA each,
the head unit at 0.9 uA with Vsd = 0.6 V):

=========================================  ========  ========  ========
Figure                                     ss        tt        ff
=========================================  ========  ========  ========
V_C at -20 / 27 / 85 C (mV)                361/324/  309/272/  261/224/
                                           275       223       175
dV_C/dT (mV/K)                             -0.81     -0.82     -0.82
V_C curvature, 27 C above the chord (mV)   1.46      1.35      1.33
Vgs2 at 85 C (mV)                          197       144       96
Head unit 1.5 um / 6 um: Vsg (mV)          675       624       570
Head unit gm/I (1/V)                       6.7       6.7       6.8
=========================================  ========  ========  ========

Operating point
---------------

tt, 1.2 V, 27 C, code 18 (the untrimmed design point):

=======================  =========  =========================================
Quantity                 Value      Set by
=======================  =========  =========================================
I per branch             1.8 uA     RB = 38 kOhm, dVgs = 68 mV
V_C = V(X)               286 mV     M1, 4 um / 0.3 um
V_P                      573 mV     RP = 355 kOhm, two head units into RP
V(A)                     763 mV     RS = 250 kOhm, keeps MNc above 0.1 V at 85 C
S                        370 mV     R2C = 321 kOhm, R2P = 809 kOhm, w = 0.72
VREF                     299.9 mV   R1 = 3.5 MOhm, RT at code 18
Supply current           8.9 uA     limit 10 uA
=======================  =========  =========================================

Figures come from the trim bench (``signoff sim signoff/satref.toml trim
--corner tt``) and from operating points of the same netlist.

Trim
----

The trim pins are the gates of five NMOS switches, each across one segment
of RT (binary weights from 43 kOhm, plus a fixed 10 kOhm). The switches are
1 um / 0.2 um: long enough for W/L = 5 and an on-resistance near 5% of the
LSB at the slow corner, and small enough that their gate leakage does not
upset the divider (see the design notes on failures). The code search is a
five-step binary search on checked operating points at 1.2 V and 27 C, which
then picks the nearer of the two bracketing codes. At tt the range is
255 to 344 mV (-15% to +15%), and the corner shifts of VREF at code 16 are
+9% (ss) and -9% (ff).

Loops and start-up
------------------

The core loop runs through the error amplifier (+Z, -X), the heads and the
resistor split. Its dominant pole is the error amplifier's first stage with a
0.2 pF Miller capacitor and a 245 kOhm nulling resistor, and it crosses over
between 1.1 and 1.4 MHz with 94 to 103 degrees of margin. That leaves 41 to 44 dB of loop
gain at 10 kHz, which the supply rejection rests on, because the Miller
capacitor ties g to ground at high frequency and only the loop keeps the
heads' current from following the ripple. The mirror loop runs through the
bias amplifier (+Q, -A) and MNc. Q is a second high-impedance node, so the
bias amplifier's 0.6 pF output capacitor sits behind 100 kOhm to add a zero
near 2.6 MHz, and the margin is 69 to 72 degrees. The loops bench measures
both by Middlebrook's double injection at a break between each amplifier's
output and the gate it drives.

The bias amplifier's inputs sit near 0.85 V at ss, 1.1 V, 85 C. Its NMOS
pair is narrow (1 um / 4 um) and its PMOS load wide (4 um / 4 um), so the
pair stays in saturation there.

The start-up cell senses g with a PMOS a third of a head unit against a
pull-down of four 0.15 um / 40 um devices in series (about 0.1 uA), and an
inverter drives the injector from that sense node. While the core is dead the
injector sinks a few uA from g. It is deliberately weak (0.3 um / 4 um): a
strong injector drove the core into a slow relaxation at ss, -20 C (see the
design notes on failures). The start-up bench proves the cell from two dead
states, a 10 us ramp with every node at 0 V and a live rail with g at VDD and
every bias node at its dead value, and prints the worse error.
