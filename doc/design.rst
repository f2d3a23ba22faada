satref design
=============

satref is a 300 mV reference built on a modified beta multiplier. Two
grounded-source sg13_lv_nmos devices, M1 (one unit) and M2 (eight units),
carry the same current I because the error amplifier forces V(X) = V(Z) across
two matched rppd resistors RS1 and RS2 fed by one PMOS head. RB sits between Z
and the drain of M2, so

.. code-block:: text

   I RB = dVgs = Vgs1(I) - Vgs2(I)

MPt, two units in the same head array as MP1's four, copies half of the head
current into RP through the pass device MNc, whose gate the bias amplifier
drives so that V(Q) = V(A) and the two PMOS heads see the same Vsd. V_P = I_P RP then tracks dVgs, with the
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
above R1, rather than in R1 itself, makes the steps nearly uniform. A change
dRT moves VREF by dRT / (R1 + R2C || R2P + RT) of its value, and with the
segment lengths of the divider netlist (switches left out) one LSB is 0.8%
of VREF at code 0 and 1.1% at code 31. The output rises with the code.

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
core's own PTAT-like bias, ``E = V_C + |dV_C/dT| / alpha_P``, where alpha_P is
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
devices keep both, but a single 4 um / 0.3 um device has 1.2 um2 and a
threshold sigma of 3.6 mV, which put 11.5 mV of pair share on the output.
Wider fingers lower the threshold (a 20 um finger sits 26 mV below a 4 um one
at the same current density), so the area has to come from more fingers of
the same size.

Composite pair
--------------

Each unit of M1 and M2 is therefore a composite (pair_unit in the core
netlist): five levels in series, each level one kit instance of five
4 um / 0.3 um fingers (w = 20 um, ng = 5). A level carries the unit current
in five fingers, and five levels in series divide the voltage, so the finger
width, the current density and the halo of the single device are kept while
the gate area grows 25 times to 30 um2. M1 is one unit and M2 eight, and the
dummies are edge fingers and a dummy row above and below the 3 x 3 array.

We checked the kit's mismatch draw on our own netlist (tt, 27 C, 40 instances
of each in one operating point, each fed 1.8 uA, seed 7): the Vgs sigma was
2.97 mV for the single device and 0.73 mV for the composite unit, with means
of 280.5 mV and 291.8 mV. The kit draws an ng = 5 instance by its whole area,
so the composite's sigma falls as 1/N, and N = 5 brings the pair share
within its 2.5 mV budget (see the error budget). The larger dVgs of the
composite (about 76 mV against 69 mV) was taken back by lengthening RB from
150 um to 157 um. In the third revision the fixed segment of RT is 157 um
(80 kOhm), and the untrimmed design point is code 16.

M2's Vds equals its Vgs. At ff, 1.1 V, 85 C (code 26) the in-circuit Vgs2 is
120 mV, below the 5 VT (154 mV) that keeps a weak-inversion device saturated
with margin. We measured the error this causes with the eight M2 drains
lifted 0.1 V above their gates by a source in a test netlist (same trim
code, schematic, fresh operating points from -20 to 85 C):

=============================  ============  =====================
Figure at ff, 1.1 V            As built      M2 drains + 0.1 V
=============================  ============  =====================
VREF at 27 C                   298.53 mV     301.04 mV
VREF at 85 C                   297.55 mV     302.22 mV
Drift from 27 to 85 C          -0.99 mV      +1.18 mV
Box TC, -20 to 85 C            32.1 ppm/C    71.4 ppm/C
=============================  ============  =====================

The soft saturation of M2 bends the hot end down by about 2.2 mV against the
saturated case, and the 27 C offset is removed by the trim. Both cases keep
every row, so we leave the device as it is.

The single 4 um / 0.3 um device, measured alone (M1 and eight M2 units at
1.43 uA each, the head unit at 0.9 uA with Vsd = 0.6 V), before the
composite:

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

tt, 1.2 V, 27 C, design code 16 (the untrimmed design point), with the core
and both amplifiers extracted (an operating point of the whole reference
from the live guess, through ``signoff sim``):

=======================  =========  =========================================
Quantity                 Value      Set by
=======================  =========  =========================================
I per branch             1.96 uA    RB = 40 kOhm, dVgs = 78.4 mV
V_C = V(X)               300.1 mV   M1, one composite unit
V_Y = Vgs2               221.5 mV   M2, eight composite units
V_P                      475.1 mV   RP = 302 kOhm, two head units into RP
V(A)                     689.4 mV   RS = 199 kOhm
V(N)                     355.5 mV   R2C = 183 kOhm, R2P = 326 kOhm
VREF                     299.5 mV   R1 = 4.7 MOhm, RT at code 16
Supply current           8.80 uA    limit 10 uA
=======================  =========  =========================================

Head room at the low rail
-------------------------

The heads and the pass device share what the supply leaves above V_P:

.. code-block:: text

   Vsd(MP1) = VDD - V(A),    V(A) = V_C + I RS
   Vds(MNc) = V(A) - V_P     (the bias amplifier holds Q = A)

V(A) rises with the PTAT drop across RS, and V_P is PTAT, so both are
tightest at 1.1 V and 85 C. With RS = 250 kOhm and V_P = 573 mV at 27 C
(the second revision) MP1 kept only 224 mV at ss, 85 C with bcs passives,
the heads and the bias amplifier's pair left saturation, and the rejection
at 10 kHz fell to 27.0 dB. Our budgets are 300 mV for MP1 and 150 mV for
MNc on 40 samples at every corner.

Lowering V_P lowers the untrimmed sum S, and VREF can never exceed
S R1 / (R1 + R2C || R2P + RT_min), so the trim's reach at ff sets the
other side. We planned the point on the divider's network first
(scripts/plan_operating_point.py, from operating points of the second revision
at 1.1 V): scale RS and RP, hold R2C || R2P, solve R2C/R2P for zero TC at
tt, and read each corner's trim code, its top code with 2.4% of mismatch
and the head room. ``python3 -m scripts.plan_operating_point 0.82 0.85 117e3
4.7e6 53e3 80e3`` gives codes 5, 7, 16 and 25 at slow_hot, slow, tt and fast,
a top code of 311.6 mV on the low fast sample and 184 mV for MNc at fast,
85 C. Halving the arms' parallel value (230 to 117 kOhm) and raising R1 from
3.5 to 4.7 MOhm cut the arms' and the fixed leg's share of R1 from 9.3% to
4.2%, which keeps the reach without raising V_C.

On transistors the codes came out exactly as planned, but MP1 had 304 mV
instead of 326 mV at slow_hot, 85 C. The plan takes X as a stiff source,
and the lower arms now feed X with 0.4 uA from N, which raises V_C and with
it the zero-TC weight. RS went down to 199 kOhm and R2C/R2P was set again on
transistors (183 and 326 kOhm). Rows on 40 samples at every corner, 1.1 V,
-20 and 85 C, extracted core and amplifiers (headroom bench of the sign-off
run, clean-clone CI run of the third revision):

===================================  ==========  ==========================
Figure                               Budget      Worst sample
===================================  ==========  ==========================
Vsd of MP1                           300 mV      303.1 mV (slow_hot, 85 C)
Vds of MNc                           150 mV      157.1 mV (fast, 85 C)
Core-loop gain at 10 kHz             36 dB       37.0 dB (slow, -20 C)
===================================  ==========  ==========================

The margins are thin on both sides of V(A), because V_C moves 100 mV
between ss and ff and 40 samples add about 7 mV. The same bench gives the
three figures from one checked operating point, with the core loop broken at
g as in the loops bench and the gain read at 10 kHz alone.

Trim
----

The trim pins are the gates of five NMOS switches, each across one segment
of RT (binary weights from 53 kOhm, plus a fixed 80 kOhm). The switches are
1 um / 0.2 um. At W/L = 5 a switch has 3.4 kOhm on at ss, -20 C, which was 7%
of the first divider's 47 kOhm LSB (design review, case 7), and the small
gate area keeps their gate leakage from upsetting the divider (see the
design notes on failures). The code search is a five-step binary search on
checked operating points at 1.2 V and 27 C, which then picks the nearer of
the two bracketing codes. At 27 C on 40 samples a
corner (trim bench of the sign-off run, clean-clone CI run of the third
revision) the codes run from 3 to 8 at slow_hot, 5 to 11 at slow, 14 to 19
at tt and 23 to 28 at fast, so every part keeps at least three codes to
either end, and the top code reaches at least 309.2 mV (fast). The largest
step beside a trim point is 1.01%.

Loops and start-up
------------------

The core loop runs through the error amplifier (+Z, -X), the heads and the
resistor split. Its dominant pole is the error amplifier's first stage with a
0.2 pF Miller capacitor and a 245 kOhm nulling resistor. With the composite
pair the gate area at Y grew 25 times, but the pole at Y stays well
above the crossover, so the compensation was kept and the loop measured
again. The supply rejection at 10 kHz rests on the loop gain there, because
the Miller capacitor ties g to ground at high frequency and only the loop
keeps the heads' current from following the ripple.

A 0.9 pF MIM from g to VDD (xcg, in the core above the head row) makes g
follow the supply at 2.4 GHz, where a transceiver's power amplifier puts
ripple on it. For the core loop it is a load on the second stage, whose
pole then fell to near the crossover: with the first compensation the margin
dropped to 36.6 degrees (fast, 1.32 V, -20 C). A larger Miller capacitor or
nulling resistor would not fit the error amplifier's area, so its tail went
from 0.5 to 0.3 uA (1 um to 0.6 um wide), which lowers the first stage's gm
and the crossover to 0.35 to 0.5 MHz. The capacitors from X and Z to VSS
that came next cost about 6 degrees more. On the extracted cells the margin
is 55.5 degrees or more (fast, 1.32 V, -20 C), and the gain at 10 kHz 38.4
to 43.5 dB (loops bench of the sign-off run, clean-clone CI run of the
third revision). The mirror loop runs through the
bias amplifier (+Q, -A) and MNc. Q is a second high-impedance node, so the
bias amplifier's 0.6 pF output capacitor sits behind 100 kOhm to add a zero
near 2.6 MHz, and the margin is 52.9 degrees or more (slow_hot, 1.32 V,
-20 C) in the same run. The loops bench measures
both by Middlebrook's double injection at a break between each amplifier's
output and the gate it drives.

The bias amplifier's inputs sit near 0.85 V at ss, 1.1 V, 85 C. Its NMOS
pair is narrow (1 um / 4 um) and its PMOS load wide (4 um / 4 um), so the
pair stays in saturation there.

The start-up cell senses g with a PMOS a third of a head unit against a
pull-down of four 0.15 um / 40 um devices in series (about 0.1 uA), and an
inverter from that sense node drives h, the gate of three devices. While the
core is dead the injector (0.3 um / 16 um) sinks 1 to 3 uA from g, and a
kick device (0.3 um / 64 um) pulls pb toward its live level. The kick
matters: the error amplifier is biased from the core through pb, and without
it the amplifier was still off when g fell, so the Miller capacitor drove
its first stage below ground and the injector chattered for several us. Its
size matters too. The pb diode mirrors the kick into the amplifier's load on
g at 2:1, so a kick as large as the injector held g up against it on a slow
supply ramp when cold. At a quarter of the injector the load takes at most
half of the injector's current, and g always falls. A hold PMOS (0.15 um /
120 um) with its gate on h adds about a third of the pull-down's current to
the sense node once the injector is off. This hysteresis keeps the loop's
first undershoot after the release from firing the injector again, and it
stays below the pull-down, so a core that dies still fires it. While the
error amplifier takes g over, the injector, g, the sense device and the
inverter form a loop that holds g near the trip level; a 20 fF MIM across
the inverter, from h to the sense node, makes h that loop's dominant pole, so
h moves smoothly instead of ringing near 1 MHz (without it one sample of 320
fired the injector twice on a 10 us ramp). The failures are in the design
notes on failures. Every start fires the injector at most once.

The start-up bench proves the cell from two dead states, a 10 us ramp with
every node at 0 V and a live rail with g at VDD and every bias node at its
dead value. For each it prints the settled error, the lowest V(g), the
highest V(A), the number of injector firings, MP1's Vsd and the supply
current, and at the end V(h), the sense node's drop below VDD and the
injector's and the kick's currents. Released means at most 10 nA in each.
Off, each leaks under 1 nA (ff, 85 C), and 10 nA injected at g moves VREF by
0.02 mV at tt. The ramps bench starts the part at the design code on supply ramps of
0.1, 1, 3 and 10 ms, with steps of at most 1 us (a 10 ms ramp with 2 us
steps stopped at the release), and judges each end against the operating
point from the live guess. Before the ramps it starts Newton at the state
where the old cell stuck and requires the live core there, because that
state was an equilibrium which a transient with coarse steps kept and one
with fine steps left. On the extracted core and amplifiers every ramp settles
within 0.004% at every corner, at 1.1 and 1.32 V and at -20 and 85 C, and the
core reaches its band at VDD = 0.78 V (fast, cold) to 0.98 V (slow_hot, hot,
1.32 V) on the 10 ms ramp (sign-off run, ramps bench, clean-clone CI run of
the third revision). At each place the four ramps' errors agree to the four
decimals printed, so the small error is that of the transient's end against
the operating point, not of the ramp.

Operating points in the benches
-------------------------------

A self-biased reference has a dead equilibrium beside the live one, and on
the extracted netlist ngspice's gmin and source stepping found it, or
stopped on a point that was no equilibrium at all. Every operating point in
the benches therefore starts with Newton from a guess of the live state
(benches/nodeset.inc, scaled to the supply) and, where Newton fails, takes
the end of a 10 us supply ramp as the operating point (ngspice's optran).
The fallback ramps the sources over 10 us and runs to 100 us at a 1 us step,
and Newton polishes its end state, so the step changes no figure. Only the
first solve of an ngspice process starts from the guess: a second ``op`` in
the same process can land on the dead state, so each temperature and each
supply is solved in a process of its own. The trim codes are the exception.
A bench-only code source drives the five trim pins through behavioural
sources, and one dc sweep of it solves all 32 codes at 1.2 V and 27 C, each
from the code below it. The trim search then reads that table. A code that
is not live is solved again alone, and a sweep whose first code needed the
transient fallback is stopped at the second one, because ngspice 45 leaves
the sources at zero after it and every later code would need one too.
Every bench then checks the live state (loop error, head-gate headroom and
supply current) before it prints a figure. Start-up itself is proven only by
the transients of the start-up bench, never by an operating point. Line
regulation is measured on a transient with a supply step, because no op
method reached the live state of the extracted netlist at ss, 1.32 V, -20 C.

An ac or noise analysis solves its own operating point, after any check that
a deck makes before it, so a dead or part-live second solve would pass
unseen (it gives almost no ripple at VREF). The supply rejection at 10 kHz is
therefore measured on a transient with 5 mV of 10 kHz ripple on the supply.
The post script takes the 10 kHz components of VDD and VREF over whole
periods after the first, requires the second and third periods to agree
within 1%, and gives the rejection over both. At slow_hot, 85 C, 10 and 20 mV
of ripple read 0.04 and 0.19 dB below the small-signal figure, and 5 mV reads
0.01 dB below it. The same record gives the live state as figures of its
own (the largest loop error, the smallest head-gate drop, the lowest and
highest supply current), and so does the gap between the ac curve of the
datasheet and the transient's figure at 10 kHz. Each has its own row with
the live-state limits (5 mV, 0.25 V, 3 to 30 uA) and 0.5 dB for the gap, so
a part that is not live fails a row with its figure rather than giving no
figure at all.

The noise analysis keeps no node voltages of its operating point, but the
kit's MOS keep their operating-point values after it. The noise bench prints
them for a few devices and checks the same three things: the difference of
the Vsg of the error amplifier's two input devices, which share their
source, is V(Z) - V(X), a head's Vsg is VDD - V(g), and the drain currents of
every MOS with one end on VDD add up to the supply current. The devices are
found by their nets in the netlist (satref/netlist.py), because extraction
renames them.

Behavioural model
-----------------

The Verilog-A model (veriloga/satref.va, ``make model``) is the same circuit
written as a network of its laws, so that the divider's loading of X and P,
the trim code and the output resistance follow from it instead of being
fitted. Its elements are:

.. code-block:: text

   M1 (X to ground):   I1 = i0 exp((V(X) - vc) / s1) f(V(X)) / f(vc)
   M2 (Y to ground):   I2 = i0 exp((V(Y) - vy) / s2) f(V(Y)) / f(vy),   f(V) = 1 - exp(-V / VT)
   RB (Z to Y)
   heads:              Ib into X, Ib into Z, Ib (1 - mc (Ib / i0 - 1)) into P,
                       with Ib such that V(Z) - V(X) = vos
   RP (P to ground), R2C (X to N), R2P (P to N), RT (N to VREF), R1 (VREF to ground)
   RT:                 fixed segment, then five binary segments, each beside a
                       switch of on-resistance ron while its pin is high
   supply:             2 Ib + copy + iq

The loop solves for the logarithm of Ib, so the dead state (Ib = 0) lies at
minus infinity, and well below the fitted current the loop sees an extra
error of 1 V exp(-(Ib / 0.2 i0)^2), as the start-up cell would push it.
The term is a Gaussian of Ib because at low current the arms starve M1 and
V(Z) - V(X) turns positive. A term fading as exp(-Ib / 100 nA) met that in
a second equilibrium near 0.3 uA when R2P was drawn too wide. At the live
current the term is below 1e-10 V. The
drain factor f makes M2 soft at ff and 85 C, where Vgs2 is near 4 VT. The
copy loss mc is the one thing the ideal circuit lacks: at ss, 1.1 V and
85 C the heads run short of Vsd, and the copy into P falls by 0.07% for each
1% that the branch current rises.

Each value is a cubic in T - 27 C (resistors as a relative law) through four
block simulations at -20, 15, 50 and 85 C, which the model bench makes in the
same run and at the same corner as the comparison:

* the core without its divider (core, both amplifiers, ptat_mirror and
  startup), with P loaded by 1.9 MOhm to ground, then X also fed from 1 V
  through 3.5 MOhm, then neither. These are close to the currents that R2P
  draws from P and R2C feeds into X. The change of V(P) with the load gives
  RP as P sees it and the copy current, which defines i0. RB is
  (V(Z) - V(Y)) / i0, and the feed moves the branch current by the ratio of
  the drops across RB, which with V(X) and V(Y) gives s1 and s2;
* the divider alone at all 32 codes, its arms held at the core's voltages.
  The taps between the segments of RT give each segment with its switch off
  and on, because the ends of the leg show only the sum of a segment and its
  switch. One on-resistance for the five switches leaves at most 0.07% of
  RT at the trim code (up to 1.9% at other codes at slow, where the
  switches' sources sit at different voltages).

The bench then runs the model and the whole reference at the trim code that
the trim search picks at 1.2 V and 27 C, at eight temperatures from -20 to
85 C, on nominal devices. Third revision, extracted core and amplifiers
(model bench of the sign-off run, clean-clone CI run of the third revision,
after the fixes in the design notes on failures):

========  ====  ======================  ======================  ======================  =========
Corner    Code  V_C, largest            V_P, largest            VREF, largest           Model TC
                difference (mV)         difference (mV)         difference (mV)         (ppm/C)
========  ====  ======================  ======================  ======================  =========
tt        16    0.21                    0.71                    0.299                   23.7
slow      8     0.11                    0.38                    0.174                   32.7
fast      25    0.32                    1.20                    0.595                   54.2
slow_hot  5     0.17                    0.57                    0.306                   86.7
========  ====  ======================  ======================  ======================  =========

On the second revision's sizes the differences were 0.065, 0.051 and
0.257 mV at tt, slow and fast, and the remaining error at fast lay
between 40 and 85 C, where V_P of the model was up to 0.56 mV low. A fit with three temperatures and a quadratic law left
0.44 mV there; the cubic through four brings it to 0.26 mV. With the summing arms open
the model gives V_P = (RP / RB) dVgs exactly, which a unit test checks.

Records too long for CI use the model. ``make sweep`` fits the model at the
four corners and writes VREF against temperature at all 32 codes; its last
run is recorded in the error budget.
