Design failures
===============

Several parts of satref took their present form after a simulation showed
them failing: the start-up cell's pull-down, kick and hold device, the
trimmed leg above R1 and its small switches, the bias amplifier's pair, the
compensation of both loops, the behavioural model's start-up term, and the
way every bench finds the live operating point. Each failure is kept here
with what was seen, its cause and the fix.

Start-up injector fought the live core
--------------------------------------

The first start-up cell had one 0.15 um / 40 um pull-down with its gate at
VDD. It sank 0.43 uA, more than the sense PMOS delivers from a live core, so
the sense node sat at mid-rail, the injector stayed half on and pulled g
against the error amplifier (V(Z) - V(X) = 16 mV, 13.9 uA supply). Four such
devices in series sink about 0.1 uA, and the sense now trips near a third of
the nominal current.

A cold core held by the error amplifier's load
----------------------------------------------

On a 10 ms supply ramp from 0 V at tt, 1.1 V, -20 C (code 18) the output
stopped at 94 mV, at ss with wcs passives at 70 mV, and at ss, 1.32 V at
104 mV. The core started in part near VDD = 0.5 V, collapsed between 0.6 and
0.9 V, and stayed with the injector fully on and g 0.385 V below VDD. The
device currents at 1.1 V (schematic, 10 us steps) show the fight: the
injector sank 2.95 uA from g and the error amplifier's second stage 0.94 uA,
while the amplifier's load, whose gate is pb, sourced 3.89 uA into g. The
kick was as large as the injector and pulled 2.09 uA through the pb diode,
which the 2:1 load mirrored into g, so the heads at 0.385 V of Vsg carried
0.04 uA each. Newton started at that state stays there (VREF 93.7 mV), and a
transient from it with 50 ns steps leaves it after 25 us, so it is an
equilibrium that is only just unstable, and 10 us steps hold it. The same
cell had a second weak spot at the high rail when cold: at ss, 1.32 V,
-20 C the operating point from the live guess settled 7.4% low with
V(Z) - V(X) = -4.9 mV, just inside the live-state check, and live-rail
starts at ss and ff, 1.32 V, -20 C fired the injector 39 times and had not
settled after 60 us.

The kick is now 0.3 um / 64 um, a quarter of the injector, so the load can
mirror at most half the injector's current into g. On its own that made the
live-rail start chatter (40 firings at ss, 1.1 V, -20 C), because the loop's
first undershoot after the release took the sense node back through the
inverter's threshold. A hold PMOS (0.15 um / 120 um, gate on h) now adds
about a third of the pull-down's current to the sense node once the injector
is off. That gives the sense hysteresis and stays below the pull-down, so a
core that dies still fires the injector (a dead core with the sense node
held at VDD still started at three corners on the schematic). Every start
now fires once, Newton from the old stuck state
finds the live core, and ramps from 100 us to 10 ms settle at every corner,
both rails and both temperature ends (own rows startup_ramps and
startup_ramps_release), with the injector and the kick below 1 nA at the end.

V_C did not fall with temperature
---------------------------------

With M1 and M2 at 2 um / 4 um in moderate inversion, V_C was 345 mV but rose
by 0.19 mV/K in the core, because the beta multiplier's current grows faster
than PTAT (5460 ppm/K) and lifts Vgs1 with it. No divider weight gives a zero
TC from two rising voltages. Short devices (4 um / 0.3 um) in weak to moderate
inversion keep V_C falling at -0.67 mV/K with a 0 K intercept of 0.45 V.

Trim leg in R1 gave steps from 0.2% to 2%
-----------------------------------------

With the trim in R1, VREF = S r / (1 + r), and covering the corner shift of
+-9% at k near 0.8 needed r from 2.5 to 8, so the steps went from 2% at the
low end to 0.2% at the top. The trimmed leg now sits in series between the
summing node and VREF, above a fixed R1, and the steps stay between 0.8% and
1.1%.

Trim switches leaked into the divider
-------------------------------------

At ff, 1.1 V, 85 C the code table was not monotonic (code 8 below code 7,
code 16 below code 15). The 5 um / 1 um switches carried gate tunnelling
current of a few nA into divider nodes that carry about 100 nA, and the
injected current changed with the code. Switches of 1 um / 0.2 um keep the
same W/L with 25 times less gate area, and the table is monotonic.

Figures read from a merged log
------------------------------

One of 32 codes read 280.00 mV where its neighbours gave 283.7 and 289.0 mV.
ngspice had written a note on standard error in the middle of the printed
number. The runner now reads figures from standard output alone and searches
both streams for errors.

Bias amplifier input pair in triode at ss, hot
----------------------------------------------

At ss, 1.1 V, 85 C the trimmed output fell by 6 mV between 27 and 85 C
(193 ppm/C). V(A) had risen to 0.84 V, and the 4 um / 4 um NMOS input pair of
the bias amplifier sat 37 mV below its PMOS diode load, so the input device
on the Q side was in triode and the amplifier settled with V(Q) - V(A) =
28 mV. MPt then ran at a different Vsd from MP1. A narrower pair (1 um / 4 um)
and a wider load (4 um / 4 um) give about 90 mV more room, and the slow-corner
TC fell to 67 ppm/C.

Mirror loop with a capacitor alone
----------------------------------

With only 0.6 pF at the bias amplifier output, the mirror loop had 33 degrees
of phase margin, because the drain of MNc at Q is a second high-impedance
node. About 12 pF would have been needed for 50 degrees. A 100 kOhm rppd in
series with the 0.6 pF adds a zero near 2.6 MHz, and the margin is now above
70 degrees at every corner.

Core loop too slow for the supply rejection
-------------------------------------------

With a 1.35 pF Miller capacitor the core loop crossed over near 250 kHz, its
gain at 10 kHz was 25 to 29 dB, and the PSRR at 10 kHz was 26 to 28 dB,
below the 30 dB row. A 0.2 pF capacitor with a 245 kOhm nulling resistor
moves the crossover to about 1.5 MHz with 59 to 74 degrees of margin, and the
gain at 10 kHz to 41 to 45 dB.

Start-up relaxation at ss, -20 C
--------------------------------

Started from a live rail with g at VDD, some samples at ss, 1.1 V, -20 C
never settled. The 1 um / 1 um injector pulled g almost to ground, the core
overshot until MP1 left saturation (V(A) near 1.0 V), and the Miller
capacitor drove the first-stage output below ground. The error amplifier,
biased from the core through pb, then recovered slowly into a state of about
10% of the nominal current, where the sense node sat at the inverter's
threshold and the injector fired again, and the cycle repeated. A
current-limited injector (0.3 um / 4 um, a few uA) starts the core without
the overshoot. In 12 mismatch samples at each process corner, 1.1 V, -20 C,
every live-rail start settled within 0.55% of the trimmed value, and at
85 C the live-rail and ramp starts reached the same output.

Live-rail start with uic
------------------------

The first live-rail start set every node with `uic`, which put the supply
node at 1.1 V behind its 10 Ohm source with nothing consistent around it,
and 9 of 240 runs stopped with 'timestep too small' at node vdd. The bench
now holds the dead nodes with `.ic` during the initial operating point only.

Headroom of high-current samples at 1.1 V, 85 C
-----------------------------------------------

Closed by the composite pair. Samples whose pair mismatch raises the core current drift at
85 C and 1.1 V. In tt sample 9 (trim code 6) V_P is 677 mV at 27 C against
573 mV nominal, and at 85 C V(A) reaches 930 mV, so MP1 keeps only 170 mV of
Vsd, the bias amplifier's output sits at 929 mV and V(Q) - V(A) grows to
13 mV. Its output falls from 297.1 mV at 27 C to 288.0 mV at 85 C
(388 ppm/C at 1.1 V). Wider heads (2.5 um / 6 um) only brought this to
321 ppm/C in a trial run. A lower V_P with the divider re-tuned for it, or a
smaller pair spread, was the fix to try next. With the composite pair the
spread of the core current fell by about five times, and over 40 samples at
each corner MP1 keeps at least 216 mV of Vsd at 1.1 V, 85 C (slow, end of the
live-rail start, extracted core), and every sample settles within 1.13% of
its trimmed value.

Start-up chatter with the composite pair
----------------------------------------

With the composite units the live-rail start at ss, 1.1 V, -20 C settled,
but the injector fired 17 times in the first 8 us. When the injector pulled
g from VDD to 0.2 V, the Miller capacitor drove the error amplifier's first
stage (o1) to -0.3 V while its tail was still off, because pb only comes
alive with the core. With o1 below the second stage's threshold, g was held
by the second-stage load alone, and the injector and the load took turns
until the first stage had integrated o1 back up. An injector leg into Y
released by the same sense node, tried first, changed nothing (15 firings).
The start-up cell now also pulls pb toward its live level while the core is
dead, so the error amplifier is biased before g falls, and the injector is
longer (0.3 um / 16 um). Every start at every corner now fires once.

False operating points of the extracted netlist
-----------------------------------------------

With the core and both amplifiers extracted, a plain op at tt took 14 s and
ended 1.8 mV low (298.65 mV at code 18). A transient started from that point
drifted to 300.40 mV, the value that Newton finds in 0.6 s from a guess of
the live state, so the gmin-stepped point was no equilibrium at all. At ss,
1.1 V, -20 C the op instead stopped on a dead equilibrium (V(A) = 0.13 V,
injector on), which a transient leaves within a few us. Operating points now
start from a live-state guess with gmin and source stepping off, and fall
back to a transient op behind a 10 us supply ramp. ngspice 45 leaves every
source at zero after such a ramp, so each deck resets the circuit and
repeats the optran command before a second analysis.

Line regulation at ss, 1.32 V, -20 C
------------------------------------

On the extracted netlist neither Newton from the live-state guess nor the
transient op found the live state at ss, 1.32 V, -20 C (the transient op
ended with V(Z) - V(X) = 17 mV, and longer runs moved it further off), while a
plain transient ramp settled there live at 324.05 mV. The line bench is now
a transient: the supply ramps to 1.1 V, steps to 1.32 V, and VREF is
averaged at the end of each plateau. At tt and fast it gives the same figure
as the two operating points did (0.348 and 0.465 %/V).

The model found the dead state
------------------------------

The first model solved the branch current as a plain node voltage with the
error amplifier as a nullor. At -20 and 27 C the operating point came out at
Ib = 0.2 nA and VREF = 0.2 mV: with X loaded through R2C, R1 and the leg,
Ib = 0 is an equilibrium of the network as it is of the circuit. The loop
now solves for ln(Ib / i0), so Ib = 0 is out of reach, the devices carry a
drain factor that makes their current zero at zero volts, and below 100 nA
the loop sees an extra error, as the start-up cell would push it.
The model bench also refuses a model whose branch current is below 0.5 uA.

That extra error was 0.3 V at first, and it was not enough once the
planted R2P fault ran at slow_hot: the wider R2P loads X so much at low
current that V(Z) - V(X) reached the start-up term, and the model sat at
Ib = 65 nA at -20 C and 98 nA at -5 C (VREF 40 mV) while it was live from
10 C up. The bench refused it, so model_tc was not measured there and the
fault was not caught. With 1 V the same card is live at every temperature,
and at the live current the term adds under 1 uV.

Current sources vanished under the transient op
------------------------------------------------

The core fixture first fed X and loaded P with ideal current sources. At
slow, -20 C, Newton failed and the op fell back to optran, and the printed
point showed no trace of the sources (a 0 V meter in series read 0 A), so
the fit read RP as -63 Ohm. ngspice 45 leaves current sources at zero after
its transient op. The fixture now feeds X from 1 V through 3.5 MOhm and loads
P with 1.9 MOhm to a 0 V source, and the bench reads both currents back.

The trimmed leg cannot be fitted at its ends
--------------------------------------------

A least-squares fit of the fixed segment, five segments and one switch
resistance to RT at all 32 codes converged to a fixed segment of 103 kOhm
against 97 kOhm on exact test data. Seen from its ends, the leg shows only
RT(0) and the drop of each bit, so every switch resistance fits equally
well. The divider bench now reads the taps between the segments, which give
each segment with its switch off and on.

The unloaded fixture overstated the copy loss
---------------------------------------------

At ss, 1.1 V, 85 C the model's V_P was 3.2 mV above the transistors at a fit
temperature. The copy into P loses gain as the branch current rises,
because the heads run short of Vsd, and adding that loss from a fixture with
P unloaded swung the error to -4.9 mV: with P unloaded MNc nearly left
saturation, which the loaded circuit never sees. The fixture now loads P as
R2P does in every case, and the difference at slow fell to 0.4 mV in V_P and
0.05 mV in VREF.

A quadratic temperature law was not enough
------------------------------------------

With each parameter quadratic through -20, 27 and 85 C the model was up to
0.44 mV off at fast, between 40 and 70 C. The branch current and RP depart
from a quadratic by up to 7e-4 (relative) between the fit points, which
V_P = Ib RP doubles. A cubic through four temperatures cut that to 9e-5 and
the difference to 0.26 mV.

ngspice ignores an unknown model parameter
------------------------------------------

A card with a parameter that the module lacks ran without a word and used
the default. The fit now checks every name of the card against the
parameters that veriloga/satref.va declares before the model bench runs.

The planned operating point left MP1 short of its budget
--------------------------------------------------------

The network plan of the third revision gave MP1 326 mV at slow_hot, 1.1 V,
85 C with RS at 205 kOhm, and the transistors gave 304 mV. The plan takes X
as a stiff source, but with the summing arms halved to a parallel value of
117 kOhm, N feeds X with 0.4 uA. M1 then carries more than the head
current, V_C rises, and the box TC at code 18 came out near 60 ppm/C with
VREF rising. RS went down to 199 kOhm (12 segments of 65 um) and R2C/R2P was
set again on transistors, from 196/291 to 183/326 kOhm. The trim codes
landed exactly where the plan put them.

A capacitor from g to VDD took the core loop's margin
-----------------------------------------------------

With 1 pF from g to VDD for the 2.4 GHz ripple, the core loop crossed over
at 0.52 MHz with 36.6 degrees of margin at fast, 1.32 V, -20 C (schematic),
against 98 degrees without it. The capacitor loads the error amplifier's
second stage, whose pole fell to near the crossover. A 0.4 pF Miller
capacitor gave 54 degrees but 37.1 dB of loop gain at 10 kHz at slow_hot,
and neither it nor a longer nulling resistor fits the amplifier's area.
Shrinking the second-stage device to 1 um / 8 um, to cut the capacitance at
o1, made it worse (7 degrees): that capacitance was part of the pole
splitting. The fix lowers the first stage's gm instead: the tail went from
0.5 to 0.3 uA, and the capacitor from 1 to 0.9 pF. The margin was then 62.5
degrees or more and the gain at 10 kHz 38.4 dB or more on the extracted
cells, and the supply current fell by 0.26 uA. With the capacitors from X
and Z to VSS that came after, the clean-clone CI run of the third revision
gives 55.5 degrees or more (fast, 1.32 V, -20 C).

The model settled in a second equilibrium under the R2P fault
-------------------------------------------------------------

With the new divider and R2P drawn at twice its width, the model bench
stopped at slow_hot, -20 C with the model's branch current at 0.29 uA. At
such currents the arms draw more from X than the low V_P gives back, M1
starves and V(Z) - V(X) turns positive, so the start-up term
1 V exp(-Ib / 100 nA) (56 mV there) met it in a second solution. The fault
was then an error instead of a caught failure. The term now fades as a
Gaussian of Ib over a fifth of the fitted current, 0.48 V at 0.29 uA and
below 1e-10 V at the live current. Written with ``**``, OpenVAF's
derivative of the square gave NaN at Ib = 0 and every operating point
failed, so the model writes the square as a product.

The capacitor from g to VDD moved the ripple into X
---------------------------------------------------

With 0.9 pF from g to VDD the head gate follows the supply at 2.4 GHz
(0.41 mV of the 19.3 mV ripple at VDD stays across Vsg), yet the mean VREF
still fell by 1.8 mV at slow. X carries 9.9 mV of the ripple: the error
amplifier's PMOS input pair couples its gates to its well, which is VDD,
and the heads' Cgd now couples A to a gate that moves with the supply. M1
and M2 rectify that ripple unequally, and the core loop answers with g.
Capacitors of 0.6 pF from X and from Z to VSS hold those nodes, and the row
is closed. ``make ripple`` gives -0.179 mV at tt, -0.225 mV at slow,
-0.154 mV at fast and -0.199 mV at slow_hot against 0.3 mV (design review,
section on supply ripple at 2.4 GHz).

The model's core fixture and its sweep after the new operating point
--------------------------------------------------------------------

Two faults met in the first clean-clone CI run on the third revision. The
model bench's core fixture still guessed V(P) = 0.57 V, the second
revision's value. X and P are top-level nets there, out of the shared
guess's reach, so Newton failed at fast, -20 C and ngspice's transient
fallback ran for over 20 minutes before the run was stopped. The fixture now
guesses 0.46 V and solves at once. With the 0.3 uA error-amplifier tail, the
fit of the copy loss mc came out at -1e-4 at fast. A copy that grows with the
square of the current let the network find a second solution at 1e28 A at
85 C, and the model's difference read 1.8e67 mV. mc is now held at zero or
more, which moves nothing measurable (fast: 0.60 mV, 54 ppm/C).

A second operating point in one process found the dead state
-------------------------------------------------------------

To save the setup of a process, we first solved the TC bench's eight
temperatures in one ngspice process, with ``option temp`` and ``op`` in
turn. At slow, 1.1 V, code 8, five of the eight solves came back with no
supply current at all (VREF near 0 V) and no note of a fallback. Repeating
``op`` at the same temperature, or after an ``alter`` of a trim source, did
the same at slow, -20 C, while the first solve of the process was live every
time. Only the first solve of a process starts from the live-state guess, so
each temperature and each end of the range is still solved in its own
process. A dc sweep is the exception: each point starts from the one before
it, so the trim codes are swept in one process (a bench-only code source
drives the five pins through behavioural sources), and every code is checked
live.

The code sweep stuck in transient operating points
--------------------------------------------------

At slow_hot, sample 20, Newton from the guess fails at 1.2 V, 27 C and the
first code took ngspice's transient operating point. ngspice 45 leaves the
sources at zero after it, so every later code of the sweep failed Newton too
and took its own transient operating point: 471 s for one trim, against 65 s
for the seven codes of the search solved one process each. The sweep now
stops at the second transient operating point, and the codes that the search
asks for are then solved one process each, as before. The transient
fallback also runs at a 1 us step instead of 0.1 us, because Newton polishes
its end state: at slow, -20 C the node voltages agree within 3 nV and the op
takes 3.2 s instead of 6.8 s.

A coarse start step hid a ring
------------------------------

We tried a 0.5 us maximum step for the starts, with breakpoints that held
the judged last 10 us at 0.1 us, on the copy whose error-amplifier tail is
four times wider (tests/cases/tried, schematics, tt, 1.1 V, -20 C). At a
0.1 us step that copy rings 1.9 mV peak to peak between 140 and 150 us, and
the ring decays by about 15% every 20 us. At 0.5, 0.25 and 0.2 us it had
vanished by 60 to 80 us, so the fine window had nothing left to see. The
starts keep 0.1 us from start to end. We also tried reltol 1e-3 at 0.1 us.
It kept the ring within 5%, but on the copy that chatters (then the cell without its hold device) the ramp
start fired 10 and 1 times instead of 16 and 18 (slow, -20 C, samples 1 and
2), so reltol stays 1e-4.
KLU, which solves the same points, is what makes the starts faster.

A ramp start that fires the injector twice
------------------------------------------

The firings row, new with the cheaper start-up bench, holds every start to
one firing of the injector: h rising past 70% of the supply after falling
under 30%. At slow_hot, 1.1 V, -20 C, sample 34 fired twice on the
dead-rail ramp (both clean-clone runs of the revision, and the same count in
the run before the row existed). With VDD at 0.78 V, 7.1 us into the 10 us
ramp, the core drew enough current to pull the sense node up, h fell from
0.77 V to 0.327 V and the injector let go. The core lost that current while
the rail was still rising, the sense node fell and h climbed past 0.77 V
again at 10.1 us. From 7.5 to 13 us h rang near 1 MHz between 0.65 and
0.8 V while the injector held g, and the core released the injector for good
at 15.6 us.

Cause: while the error amplifier takes g over, the injector, g, the sense
device and the inverter form a loop that holds g near the trip level, and
nothing set that loop's dominant pole. g integrates the injector's current
on its 0.9 pF, and the poles at the sense node and at h come soon after, so
the loop rang in every sample at the slow corners, 50 to 170 mV peak to peak
in h at slow_hot, -20 C. Sample 34 crossed both levels of the count. In the run
of all 360 samples (``signoff sim signoff/satref.toml startup``) others
crossed one level but not the other: h fell to 0.270 V at slow, -20 C,
sample 10 without rising past 0.77 V again, and rose to 0.828 V at
slow_hot, -20 C, sample 20 without having fallen under 0.33 V. Stronger hold devices (two and three times) and a
larger capacitor on the sense node made it worse, the first by turning the
ring into a relaxation, the second by lowering the sense pole. The copy
without the hold device chattered 16 to 20 times for the same reason.

Fix: a 20 fF MIM capacitor from h to the sense node, across the inverter,
makes h the dominant pole, so h moves smoothly through the hand-over. In the
same 360 samples every start fires once (or not at all where the rail
brings the core up by itself), h stays under 0.745 V after its first dip
and over 0.335 V until release, and the settled errors and release currents
are those of the cell before. Without the hold device the cell no longer
chatters either, so the tried copy now takes out both.

The false-state check of one part found no solution
---------------------------------------------------

The ramps bench first starts Newton at the cold equilibrium of an earlier
start-up cell and requires the live core from there. The sign-off runs that
check on nominal devices. The yield record's 10 ms ramps ran it on 40 parts
as a side effect, and at slow_hot, 85 C, part 21 it found no solution at
all: Newton, gmin and source stepping failed, and the transient fallback
stopped with "timestep too small". The deck is the same as before the
cheaper runs, so the part would have stopped there before too. The check
belongs to the design, so the record's ramps now leave it out
(``--no-false-state``) and the record counts their settled error and
release alone. Why that part's op fails from that guess is not yet found.
