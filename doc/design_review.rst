Design review
=============

The plan of satref, a beta multiplier with a composite short-channel pair,
a trimmed series leg above R1 and a start-up cell on g and pb, was checked
for the ways in which it could miss the specification. Each failing case is
kept here with its fix and the test or run that covers it. The review was
made before design work, again afterwards on three further cases, on the
second revision (the composite pair, the layout and the model, cases 15 to
18), on the design as built and its third revision (cases 19 to 30,
below the crossings), and on the fourth revision, which brings the
sign-off's cost down (cases 31 to 37, at the end). Runs named ``signoff sim`` use ``signoff/satref.toml``
and are recorded with their result, and rows judged by ``signoff run`` are
named by row.

==  ================================================  ========  ==============================================  ===========================================
#   Failing case                                      Severity  Fix, or reason for none                         Covered by
==  ================================================  ========  ==============================================  ===========================================
1   A trim on one summing arm tilts the TC when it    high      Summing arms fixed at the zero-TC ratio; the    ``tc_trimmed`` at every corner. Run: TC at
    cancels a corner shift of V_C                               trim scales the sum (series leg above R1)       codes 0, 16, 31, tt, 1.2 V: 36.7, 36.0,
                                                                                                                37.0 ppm/C (fresh operating points at -20,
                                                                                                                0, 27, 50, 85 C)
2   Long-channel threshold near 0.15 V leaves V_C     high      M1, M2 at 4 um / 0.3 um fingers, chosen from a  Run at ff, 1.1 V, 85 C, code 26: Vgs2 = 120
    low and M2 out of weak-inversion saturation at              measured threshold against length; V_C is 297   mV, below 5 VT. With the M2 drains held 0.1
    ff, 85 C                                                    mV at tt                                        V higher, VREF at 85 C is 302.22 mV against
                                                                                                                297.55 mV and the TC 71.4 against 32.1
                                                                                                                ppm/C; the error is recorded in the design
                                                                                                                notes and every row holds
3   Every-corner row at +-1% leaves no room for       high      Row limit 293.5 to 306.5 mV (trim plus TC)      ``vout_every_corner``
    curvature and trim tilt
4   Bias OTA cannot pull a PMOS cascode gate low      medium    NMOS pass device MNc, OTA inputs (+Q, -A);      ``pm_bias_amp``; ``tc_trimmed`` at slow. Run
    enough at slow and fast-hot                                 narrow NMOS pair and wide PMOS load keep the    at ss, 1.1 V, 85 C before the resize:
                                                                pair saturated with A near 0.85 V               V(Q) - V(A) = 28 mV, slow TC 193 ppm/C;
                                                                                                                after it the slow TC is 67 ppm/C
5   Ripple at 10 kHz reaches the heads' Vsg through   medium    Heads at gm/I near 7, second-stage load from    ``psrr_10k``: 42.7 dB worst (slow); ``loops``
    the Miller capacitor, PSRR below 30 dB                      pb, 0.2 pF Miller capacitor for 41 to 45 dB     prints ``gain_error_amp_10k_db``
                                                                of core-loop gain at 10 kHz
6   Untrimmed sigma over budget: gains of 1.8 to 2.7  medium    Per-device gains measured (M1 2.64, error-      ``budget_pair`` 1.89 mV,
    from dVgs and offsets to VREF                               amplifier input 2.43); composite pair units of  ``budget_amplifiers`` 1.40 mV,
                                                                30 um2; error-amplifier pair at 16 um / 5 um    ``budget_resistors`` 0.27 mV,
                                                                                                                ``untrimmed_spread`` 0.96% worst (fast),
                                                                                                                all extracted
7   Trim switches at the X end of R1 lose gate        medium    Switches sit near 0.3 V with W/L = 5; gate      Runs of all 32 codes, one operating point
    drive at slow, cold                                         area kept small against gate leakage            each: monotonic at tt, 1.2 V, 27 C (255 to
                                                                                                                344 mV), at ff, 1.1 V, 85 C, and at ss, wcs,
                                                                                                                1.1 V, -20 C (275 to 370 mV, steps 2.2 to
                                                                                                                4.0 mV). Switch resistance at ss, -20 C:
                                                                                                                3.4 kOhm, 7% of the 47 kOhm LSB
8   Headroom table taken at tt; V(X) is highest at    medium    Table redone at ss, 1.1 V, -20 C with wcs       Run at ss, wcs, 1.1 V, -20 C, code 10:
    ss, -20 C                                                   resistors; long-L PMOS input pair               V(X) = 361 mV, error-amplifier tail Vsd =
                                                                                                                263 mV, Vsd(MP1) = 355 mV, bias-amplifier
                                                                                                                pair Vds = 278 mV
9   Integrated noise near 80 uVrms against 60         low       Stretch row, printed                            ``noise`` (stretch)
10  Error-amplifier tail and load on g make the       low       Both biased from pb, a VDD-referenced node      ``loops`` (low-frequency loop gain)
    second stage a diode load
11  CPU time of a whole sign-off run                  low       Trim search on checked operating points; short  CI time in the README
                                                                transients
12  Start-up benches pass with a broken start-up      medium    The start-up bench also starts from a live      ``startup_dead_rail``. Run with the injector
    cell, because the 10 us ramp starts the core                rail with g at VDD and every bias node dead,    removed (tt, 1.1 V, 27 C, code 18): the ramp
    through the Miller capacitor                                and prints the worse error                      still settles at 300.2 mV, the live-rail
                                                                                                                start stays dead at 0.2 mV, and the bench's
                                                                                                                trim search stops on a dead operating point
13  One-pole core loop under 300 kHz gives about      medium    Crossover moved to 1.1 to 1.4 MHz (0.2 pF       ``psrr_10k`` at every corner; ``loops``
    30 dB of PSRR at 10 kHz                                     with 245 kOhm), 41 to 45 dB of loop gain at     row ``core_loop_gain_10k`` (36 dB). With the
                                                                10 kHz                                          first 1.35 pF: 25 to 29 dB of loop gain,
                                                                                                                PSRR 26 to 28 dB, as the case predicted
14  A trim in R1 cannot give +-9% range with 0.8%     medium    Trim moved to a series leg above a fixed R1;    Own row ``trim_step`` (1.2%) at every corner;
    steps around its centre                                     steps 0.8% to 1.1%, range -15% to +15% at tt,   code table at tt (32 operating points):
                                                                search picks the nearer code                    255 to 344 mV; nearest-code search in
                                                                                                                ``trim``
15  A model that sums V_C and V_P as stiff sources    high      The model is a network of M1, M2, RB, the       ``model_agreement``: 0.065, 0.051 and
    misses the divider loading, 3.8 to 4.7 mV at the            copied PTAT current into RP, both arms, the     0.257 mV at tt, slow and fast on the
    ends of the range                                           trimmed leg and R1; its parameters come from    extracted cells; the model bench prints
                                                                the core with P loaded and X fed as the arms    V_C, V_P and VREF of both at eight
                                                                do, and from the divider's taps                 temperatures; a unit test with the arms
                                                                                                                open gives V_P = (RP / RB) dVgs
16  Live-rail start at ss, 1.1 V, -20 C with the      medium    In the built circuit X, Z and Y rose together   ``startup_dead_rail``: 240 starts on the
    composite pair: the error amplifier overshoots              within 0.1 us, and the relaxation came from     extracted core, each firing the injector
    the core and starts a relaxation                            the error amplifier starting unbiased           once, lowest V(g) 0.305 V and highest V(A)
                                                                (injector fired 17 times). A kick device pulls  0.991 V (slow, -20 C), worst error 1.13%
                                                                pb while the core is dead; an injector leg      (slow, 85 C)
                                                                into Y, tried first, changed nothing
17  Magic writes one device per finger, so whole      medium    Dummies are edge fingers and a row above and    Extracted MOS: core 301, bias_ota 15,
    dummy units would triple the sign-off time                  below the array                                 error_amp 17 (15 more in schematic leaves).
                                                                                                                One extracted start-up sample at slow, 85
                                                                                                                C: 17 s; the whole satref run: 17 min 41 s
                                                                                                                on 8 cores
18  The budget bench grouped devices by instance      medium    Groups by cell, device model and gate net;      Budget bench on the extracted core: 232,
    name, which the composite and the extraction                device counts printed; the bench fails on an    32, 76 and 84 devices in pair, amplifiers,
    lose, so budget_pair read MP1 alone                         empty group or more than 0.1 mV in the rest     resistors and rest; rest at most 0.009 mV
                                                                                                                over 40 samples
==  ================================================  ========  ==============================================  ===========================================

Crossings
---------

Each block's shortest benches run outside CI at the crossings that the
specification's ranges allow: typical devices when hot, and slow and fast
devices against weak (wcs) and strong (bcs) passives at both temperature
ends, every crossing at 1.1 V on nominal devices. ``make crossings`` runs
``signoff sim benches/crossings.toml trim tc loops psrr startup line
settle`` on the extracted core and amplifiers and then writes the tables
below from the run's values with scripts/records.py. The crossing configuration
sets no limit on its rows, so a crossing that misses is recorded and the
run goes on, while a bench that gives no value stops the target. The trim
bench checks the live state of every operating point it takes. With eight
runs at a time (``make crossings JOBS=8``) the target took 2 min 25 s after
the clean-clone CI run of the third revision, on its clone.

.. include:: crossings_table.rst

The tables hold that run, on the third revision as built (0.9 pF from g to
VDD, 0.6 pF from X and from Z to VSS, 0.3 uA error-amplifier tail). Every
crossing meets every limit: the rejection at 10 kHz is 41.1 dB or more, the
line regulation 0.53 %/V or less, MP1 keeps 322 mV or more and the core-loop
gain at 10 kHz is 38.4 dB or more. The closest margins are the core loop's
phase margin at ff with wcs resistors, 1.1 V, -20 C (51.3 degrees against
50) and that crossing's trim code, 28, three codes from the top, which the
sign-off's trim-range rows do not see, because they hold each process with
its own passives. ff with wcs resistors also has the largest TC, 125 ppm/C
against 200.

In ``make crossings`` on the netlist of revision 2, every block works at
every crossing and each start fires the injector once. The TC stays within
its row, ff with wcs resistors being the worst at 121 ppm/C. One crossing
misses: at ss, bcs, 1.1 V, 85 C the PSRR at 10 kHz is 27.0 dB against 30 dB,
the line regulation 3.43 %/V against 2 %/V and the core-loop gain at 10 kHz
35.1 dB against the 36 dB of our own row. V(A) rises to 0.88 V there, so MP1
keeps only 224 mV and the bias amplifier's pair nears triode (mirror-loop
gain 23.9 dB against 54 to 56 dB when cold). We had expected the same with
wcs passives, because V(A) - V(X) follows dVgs RS / RB, a ratio. The run
shows otherwise: with wcs passives the branch current is lower, so V(X) is
306 mV instead of 316 mV and MP1 keeps 241 mV, and the PSRR (31.1 dB), the
line regulation (1.81 %/V) and the core-loop gain (37.1 dB) are met, if
narrowly. Typical devices at 85 C give 35.6 dB and 1.08 %/V.

Two trial mends on the schematic were not enough: a bias-amplifier load of
8 um / 4 um gave 28.6 dB, and a pair of 1 um / 8 um 28.3 dB. A third trial
lowered V(A) and V_P together on paper: RS 820 um instead of 980 um, RP
1200 um, R2P 1373 um to keep the zero-TC weight and R1 7780 um to keep the
code. On the schematic at ss, bcs, 1.1 V, 85 C it made matters worse: V(N)
rose against V(X), R2C fed more current into X, the branch current rose by
about 10% (15.5 uA supply), V(A) went up to 0.93 V and left MP1 165 mV, and
the PSRR fell to 12.0 dB with 10.2 dB of core-loop gain at 10 kHz
(``signoff sim benches/crossings.toml psrr loops trim --corner ss_bcs_hot
--schematic`` on the changed netlist). A lower V(A) needs the loading of X
by the divider taken into the redesign, which is a change of the core's
operating point and of its drawn resistors. The crossing is now the
sign-off corner slow_hot, where the third revision meets ``psrr_10k``
(case 19). The three trial mends above were made on the second revision,
whose crossing gave 27.0 dB as built and 28.6 dB at best. The only item on
signoff/pending that concerns the PSRR row is the planted fault
``satref:faults:startup_single_pulldown``, which the row does not catch,
because the PSRR bench refuses the fault's solves at -20 C as not live.

Supply ripple at 2.4 GHz
------------------------

benches/rf_ripple.sp puts 20 mV at 2.4 GHz on the supply from 10 ns on
(10 Ohm source, 2 pF load, design code 16, 40 ps step) and records 10 us.
The post script compares the mean VREF of each 1 us window with the mean
before the ripple, checks the live state on each window's means, and gives
a figure only when the last two windows agree within 0.03 mV, a tenth of
the limit. A 6 us record did not settle once the core loop's crossover had
come down to 0.35 to 0.5 MHz. Each corner takes about 20 minutes on one
thread, so the row runs outside CI (``make ripple``, that is ``signoff sim
benches/ripple.toml rf_ripple``). Attempts, every one at slow, the worst
corner:

=================================================  ===============  =====================================
Design                                             Shift (mV)       Run
=================================================  ===============  =====================================
revision 3 sizes, 0.9 pF from g to VDD, 0.3 uA     -2.05            schematic, 10 us record
error-amplifier tail
the same with 1 pF from X and from Z to VSS        -0.085           schematic, 10 us record; core-loop
                                                                    margin 50.5 deg at fast, -20 C
the same with 0.6 pF from X and from Z to VSS      -0.225           extracted core and amplifiers, as
(as built)                                                          built
=================================================  ===============  =====================================

With the capacitor from g to VDD alone, g kept all but 0.41 mV of the
19.3 mV at VDD, but X carried 9.9 mV: the error amplifier's PMOS pair couples
its gates to its well, which is VDD. A trial on the second revision's sizes
found the same and also showed that tying the pair's well to its source
would take most of that coupling away, which needs a new error-amplifier
layout. As built, ``make ripple`` gives -0.179 mV at tt, -0.225 mV at slow,
-0.154 mV at fast and -0.199 mV at slow_hot, all settled within 0.003 mV
over the last two windows, against 0.3 mV.

The built design and its third revision
---------------------------------------

The landed design was read once more, and the third revision of the plan
(the fourth corner, a lower V_P, the power-down pin and the drawn macro) was
reviewed against it. Cases 28 and 30 came from runs of the landed netlist.
Cases 19, 20, 22, 23, 24, 27, 28 and 30 are closed, 21 and 26 are covered
as the table says, and 25 and 29 wait for the power-down pin.

==  ================================================  ========  ==============================================  ===========================================
#   Failing case                                      Severity  Fix, or reason for none                         Covered by
==  ================================================  ========  ==============================================  ===========================================
19  ss, 1.1 V, 85 C with bcs passives: V(A) leaves    high      Closed. The operating point was planned anew    psrr_10k, line_regulation and
    MP1 224 mV and the bias amplifier's pair near               on the divider's network, then on transistors:  core_loop_gain_10k at slow_hot and both
    triode, PSRR 27.0 dB                                        RS 199 kOhm, RP 302 kOhm (V_P 475 mV at tt, 27  ends, met; own rows headroom_mp1 (303.1
                                                                C), arms 183 and 326 kOhm, R1 4.7 MOhm (design  mV), headroom_mnc (157.1 mV) and
                                                                notes, head room at the low rail)               core_loop_gain_10k_samples (37.0 dB), 40
                                                                                                                samples at every corner, 1.1 V, -20 and 85
                                                                                                                C
20  The injector's release is never judged, and a     medium    The start-up bench prints V(h) and the          ``startup_release``: 40 samples at fast,
    partly-on injector passes every row at 1.32 V,              injector's and the kick's currents at the end   1.32 V, -20 C, at most 0.018 nA against
    -20 C                                                       of every start; released means at most 10 nA    10 nA; ``startup_ramps_release`` on every
                                                                in each                                         ramp; planted fault
                                                                                                                ``startup_pulldown_release``
21  The datasheet claims 1% over the whole range,     medium    The yield record counts the trimmed output      ``make yield``, its range table in the
    which no run counted                                        with mismatch at both rails and both            error budget; its last run is shortened to
                                                                temperature ends at every corner, against each  10 parts a condition, which the error
                                                                part's own 27 C trim and against 297 to 303     budget says
                                                                mV. The datasheet claims 1% at 27 C and states
                                                                the range figures that the record counted
22  The yield target ran at the corners' own          medium    Both targets pass the conditions they record,   ``make crossings`` and ``make yield``; the
    conditions, and the crossing and yield tables               and end in scripts/records.py, which writes     record script's tests on small values files
    are typed by hand                                           the crossing and yield tables from the runs'
                                                                values.csv. A missing value, a missing sample
                                                                or an unreadable line stops it.
23  The PSRR and noise figures come from a solve      medium    The rejection comes from a transient with 5 mV  ``psrr`` at every corner, within 0.02 dB of
    other than the one whose live state is checked              of 10 kHz supply ripple, checked live at every  the ac figures; ``noise`` 86.8 uVrms in
                                                                sample, and the ac curve must meet it within    CI run. With the start-up cell left out and
                                                                0.5 dB. The noise bench checks the noise        a dead guess (slow, 1.1 V, -20 C) both
                                                                analysis's own operating point on device        benches refuse the solve
                                                                values read after it
24  A lower V_P lowers S, and the top code reaches    high      Closed. The arms' parallel value was halved     Own rows trim_code_margin (at least two
    about 291 mV at ff against 297 mV                           and R1 raised, so the arms and the fixed leg    codes from either end) and trim_top_code
                                                                are 4.2% of R1; V_C was left as it was          (at least 303 mV) on 40 samples at every
                                                                                                                corner, met with three codes and 309.2 mV
25  With en low, o1 floats and the error              medium    Open. An NMOS from o1 to VSS gated by enb       Off-current row, with the power-down pin
    amplifier's second stage sinks current from g
26  slow_hot and the new start-up rows take a whole   medium    Each landing records its CI time in the         CI time in the README; the wake-up inside
    sign-off run toward an hour                                 README; the release row runs 40 samples at one  the start-up samples comes with the power-
                                                                corner, the ramps and the 2.4 GHz ripple run    down pin
                                                                on nominal devices, the ripple outside CI
27  A capacitor from g to VDD for the 10 kHz          low       Closed. No such capacitor; the 10 kHz           psrr_10k at every corner and both ends,
    rejection would take 30 to 120 pF                           rejection rests on head room and loop gain.     41.1 dB or more
                                                                The 0.9 pF from g to VDD serves the 2.4 GHz
                                                                ripple only and changes the 10 kHz figure by
                                                                under 0.01 dB
28  A 10 ms supply ramp when cold stops with the      high      The kick is a quarter of the injector, so the   ``startup_ramps``: ramps of 0.1, 1, 3 and
    injector on and g held 0.41 V below VDD                     error amplifier's load it biases cannot hold g  10 ms at every corner, 1.1 and 1.32 V,
                                                                against the injector, and a hold device gives   -20 and 85 C, nominal, every one settled;
                                                                the sense hysteresis (design notes on           Newton from the old stuck state must find
                                                                failures)                                       the live core; 10 ms ramp on 40 samples
                                                                                                                in ``make yield``
29  en drives about seven gates, 0.25 pF              low       Open. The datasheet and the abstract are to     Datasheet pin table, with the power-down
                                                                give that load                                  pin
30  At 2.4 GHz the heads rectify supply ripple (-1.7  high      Closed. 0.9 pF from g to VDD makes g follow     rf_ripple_shift in ``make ripple``, outside
    mV of mean VREF at 20 mV)                                   the supply, and 0.6 pF from X and from Z to     CI, every corner on nominal devices: 0.225
                                                                VSS hold the nodes that the error amplifier's   mV at most (section Supply ripple at 2.4
                                                                pair couples to its well (VDD). The core loop   GHz)
                                                                pays about 6 degrees of margin, and the error
                                                                amplifier's tail went to 0.3 uA to keep it
                                                                (design notes on failures)
==  ================================================  ========  ==============================================  ===========================================

Revision 4: the sign-off's cost
-------------------------------

Revision 4 changes no circuit. It brings the sign-off back within its time
budget with every sample, corner, supply and temperature kept, and counts
the accuracy over the range per part. Its review found seven cases. Cases
31 to 35 are closed, 36 waits for the drawn start-up cell, and 37 is
counted here and taken up by the next revision. The figures come from the
clean-clone runs before and after the change (README, sign-off cost).

==  ================================================  ========  ==============================================  ===========================================
#   Failing case                                      Severity  Fix, or reason for none                         Covered by
==  ================================================  ========  ==============================================  ===========================================
31  Seven trim operating points a run, each its own   high      Closed. A bench-only code source drives the     The search's known-answer tests on the
    process; one process with alter and reset saves             trim pins, and one dc sweep in one process      table; a test that the swept pins follow
    little, and a batch deck cannot follow a                    solves all 32 codes from the live state of the  the bits of every code; codes identical in
    bisection                                                   code below; the tested search reads that        524 runs and trimmed outputs within 6.7 uV
                                                                table. A second op in one process (alter or a   of the run before (Sign-off cost)
                                                                new temperature) was seen to land on the dead
                                                                state, so nothing but the sweep shares a
                                                                process (design notes on failures)
32  The levers counted by bench span give about 40    medium    Closed. The budget is kept in core-seconds      The profile and the CI time in the README:
    minutes, not 35; the rows cost core-seconds and             from a profile of each run, bench by bench and  the rows fell from 18,346 to 10,297
    the faults their own span                                   fault by fault                                  core-seconds and the faults from 773 to 465
                                                                                                                s; CI time 1858 s
33  A 0.5 us start step damps a ring near the core    medium    Closed. The tried copy with a four times wider  Own rows startup_firings and
    loop's crossover, and chatter that ends before              error-amplifier tail rings at 0.1 us and had    startup_firings_release; the record of the
    140 us passes at any step                                   lost the ring by 60 to 80 us at 0.2, 0.25 and   tried copies (Sign-off cost). slow_hot, 1.1
                                                                0.5 us, so the starts keep 0.1 us throughout;   V, -20 C, sample 34 fired twice on its ramp
                                                                reltol 1e-3 changed the chatter count and was   start until a Miller capacitor across the
                                                                dropped. Every start is held to one firing      start-up inverter damped the hand-over
                                                                                                                loop; all 720 starts now fire at most once
34  The yield record counts part-conditions, and      medium    Closed. One trim a part and its four range      ``make yield`` (the error budget's yield
    zero of 60 bounds the rate only at 4.9%                     ends from the same run; a part counts inside    record) and the record script's tests
                                                                only at all four; k of n with the one-sided
                                                                95% bound
35  Faults aimed at the shortest row; a fault         low       Closed. The model fault stays on model_tc. The  Planted faults: divider_r2p_width by
    re-aimed at a bench that refuses a dead solve               psrr bench now gives its figures on every       model_tc (472 to 550 ppm/C),
    becomes an error                                            record, so the single pull-down fails psrr_10k  startup_single_pulldown by psrr_10k (10.6
                                                                itself at -20 C                                 to 12.4 dB at -20 C),
                                                                                                                startup_pulldown_release by startup_release
                                                                                                                (3213 to 3648 nA)
36  The release figure reads the injector and kick    medium    Open until the start-up cell is drawn           startup_release and startup_ramps_release,
    by schematic device names, which an extracted                                                               then on the extracted cell
    start-up cell renumbers
37  At the crossings ff with wcs and ss with bcs the  medium    Counted. The yield record counts parts over     ``make yield`` and ``make sweep-crossings``
    box TC is 125 and 95 ppm/C, and parts leave 1%              the range at the corners, and the model's       (error budget, prediction from the model)
    at one end with every row met                               prediction runs at both crossings. The lower
                                                                TC itself is the next revision's
==  ================================================  ========  ==============================================  ===========================================
