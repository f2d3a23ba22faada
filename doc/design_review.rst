Design review
=============

The plan was reviewed against the specification before design work, and
again afterwards on three further cases. Each failing case is kept here with
its fix and the test or run that covers it. Runs named ``signoff sim`` use
``signoff/satref.toml`` and are recorded with their result; rows judged by
``signoff run`` are named by row.

==  ================================================  ========  ==============================================  ===========================================
#   Failing case                                      Severity  Fix, or reason for none                         Covered by
==  ================================================  ========  ==============================================  ===========================================
1   A trim on one summing arm tilts the TC when it    high      Summing arms fixed at the zero-TC ratio; the    ``tc_trimmed`` at every corner. Run: TC at
    cancels a corner shift of V_C                               trim scales the sum (series leg above R1)       codes 0, 16, 31, tt, 1.2 V: 36.7, 36.0,
                                                                                                                37.0 ppm/C (fresh operating points at -20,
                                                                                                                0, 27, 50, 85 C)
2   Long-channel threshold near 0.15 V leaves V_C     high      M1, M2 at 4 um / 0.3 um, chosen from a          Run at ff, 85 C, 1.1 V, code 26: Vgs2 = 117 mV.
    low and M2 out of weak-inversion saturation                 measured threshold against length; V_C is       Still open: below 5 VT (154 mV), listed in
    at ff, 85 C                                                 286 mV at tt                                    signoff/pending
3   Every-corner row at +-1% leaves no room for       high      Row limit 293.5 to 306.5 mV (trim plus TC)      ``vout_every_corner``
    curvature and trim tilt
4   Bias OTA cannot pull a PMOS cascode gate low      medium    NMOS pass device MNc, OTA inputs (+Q, -A);      ``pm_bias_amp``; ``tc_trimmed`` at slow. Run
    enough at slow and fast-hot                                 narrow NMOS pair and wide PMOS load keep the    at ss, 1.1 V, 85 C before the resize:
                                                                pair saturated with A near 0.85 V               V(Q) - V(A) = 28 mV, slow TC 193 ppm/C;
                                                                                                                after it the slow TC is 67 ppm/C
5   Ripple at 10 kHz reaches the heads' Vsg through   medium    Heads at gm/I near 7, second-stage load from    ``psrr_10k``: 42.7 dB worst (slow); ``loops``
    the Miller capacitor, PSRR below 30 dB                      pb, 0.2 pF Miller capacitor for 41 to 45 dB     prints ``gain_error_amp_10k_db``
                                                                of core-loop gain at 10 kHz
6   Untrimmed sigma over budget: gains of 1.8 to      medium    Per-device gains measured (M1 2.66, error-      ``budget_pair``, ``budget_amplifiers``,
    2.7 from dVgs and offsets to VREF                           amplifier input 2.58); longer error-amplifier   ``budget_resistors``, ``untrimmed_spread``.
                                                                load brought its share from 3.55 to 1.84 mV;    Pair share 11.49 mV and untrimmed spread
                                                                the pair share is still open                    stay in signoff/pending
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
13  One-pole core loop under 300 kHz gives about      medium    Crossover moved to 1.1 to 1.4 MHz (0.2 pF with   ``psrr_10k`` at every corner; ``loops``
    30 dB of PSRR at 10 kHz                                     245 kOhm), 41 to 45 dB of loop gain at 10 kHz   row ``core_loop_gain_10k`` (36 dB). With the
                                                                                                                first 1.35 pF: 25 to 29 dB of loop gain,
                                                                                                                PSRR 26 to 28 dB, as the case predicted
14  A trim in R1 cannot give +-9% range with 0.8%     medium    Trim moved to a series leg above a fixed R1;    Own row ``trim_step`` (1.2%) at every corner;
    steps around its centre                                     steps 0.8% to 1.1%, range -15% to +15% at tt,   code table at tt (32 operating points):
                                                                search picks the nearer code                    255 to 344 mV; nearest-code search in
                                                                                                                ``trim``
==  ================================================  ========  ==============================================  ===========================================
