Sign-off cost
=============

A whole sign-off run simulates 1,110 row runs of the reference and then the
planted faults. ``signoff run`` queues every row run on one pool of workers,
one a core, and runs the faults after the rows, a few at a time with two
cores each. So the rows cost core-seconds, and the faults cost the span of
the slowest one. The profile in the README gives both, bench by bench, for
the clean-clone run before the changes below and for the runs after them.
``python3 -m scripts.profile build/signoff/satref`` writes it from the run
folders of any sign-off run.

Before the changes, the start-up bench took 54% of the rows' core-seconds.
Each of its 360 runs searched the trim code with seven operating points,
each in its own ngspice process, and then ran two 150 us starts at a 0.1 us
step. The release fault reran 40 such starts two at a time and took 773 s
on its own.

What each run does now
----------------------

None of the changes takes away a sample, a corner, a supply or a
temperature, and no limit moved.

==================================  ==========================================  ==============================
Change                              Why it keeps the judgement                  Benches
==================================  ==========================================  ==============================
The 32 trim codes are one dc sweep  Each code starts from the live state of     trim, startup, tc, model,
of a bench-only code source in one  the code below and is checked live. The     range record
process, and the search reads the   search is the tested one. A code that is
table                               not live, and every code of a sweep whose
                                    first code needed the transient fallback,
                                    is solved alone as before
KLU in the start transients         Same time points and values; .noise, which  startup, ramps
                                    KLU breaks, does not use it
Transient fallback of an op at a    Newton polishes the end state, so the       every bench with an op
1 us step instead of 0.1 us         solution agrees within 3 nV
2 mV steps in the core's dc sweep   The crossing is interpolated; Vsd agrees    core's own configuration
                                    within 0.001 mV (slow_hot, 85 C)
==================================  ==========================================  ==============================

Three other settings were tried and dropped. Both starts of a sample in the
process of its trim would save about two process setups a run, but a batch
deck cannot start at a code that the search picks afterwards, and the
live-rail start needs initial conditions that the dead-rail start must not
see. A coarser step for the starts hid a ring, and reltol 1e-3 changed the
count of a chattering start-up cell (design notes on failures, "A coarse
start step hid a ring").

Figures before and after
------------------------

``python3 -m scripts.compare_runs`` reads the printed figures of two
sign-off runs on the same seeds, run folder by run folder. Between the
clean-clone run of the third revision as landed and the clean-clone run
after the changes (with the same netlists), the largest changes at every
corner and sample are:

=========  =======================================  ====  ==============  ======================================
Bench      Figure                                   Runs  Largest change  Where
=========  =======================================  ====  ==============  ======================================
trim       code                                     164   0
trim       vtrim_mv, top_code_mv                    164   0.0067 mV       slow, 27 C, 1.1 V, sample 8
trim       vout_mv                                  164   0
startup    code                                     360   0
startup    error_pct                                360   0.0023 %        slow, -20 C, sample 8 (its trim moved)
startup    release_na, firings of both starts       360   0
ramps      error_pct, release_na, firings           16    0
tc, model  tc_ppm, error_mv                         4     0.001 ppm/C     slow
psrr       psrr_db                                  8     0
settle     t_settle_us                              4     0
headroom   vsd_mp1_mv, vds_mnc_mv                   320   0.00001 mV
headroom   loop_gain_10k_db                         320   0.000001 dB
loops      phase margins, gain at 10 kHz            20    0
others     untrimmed, line, current, budget, noise  210   0.000001 mV
=========  =======================================  ====  ==============  ======================================

The trimmed outputs move by at most 6.7 uV because the sweep reaches each
code from its neighbour rather than from the guess, inside the solver's
tolerance. The start-up error moves with the trim that it is judged against.
``make crossings`` on the changed benches (nine crossings, 83 s on 8 cores)
wrote its table again figure for figure, and ``make sweep`` reproduced the
model's prediction of the third revision's run to the last digit.

Copies that chatter or ring
---------------------------

Each coarser setting was tried once, outside CI, on a copy of the circuit
that fails at the fine setting or shows what the fine setting must keep.
Both copies are patches in tests/cases/tried.

``startup_chatter.patch`` takes the hold device and the Miller capacitor
out of the start-up cell, so the loop of injector, g, sense and inverter
chatters while the core's own loop takes over. The settings were tried when
the cell had no Miller capacitor yet, by taking out the hold device alone,
which gives the same circuit. ``signoff sim signoff/satref.toml startup
--corner slow --samples 2 --at vdd=1.1 --at temp=-20``:

=========================================  ======================  =======================
Setting                                    Ramp start, firings     Live-rail start, firings
=========================================  ======================  =======================
before: seven trim processes, 0.1 us       16, 18                  19, 20
0.5 us, 0.1 us over the last 10 us         15, 18                  19, 20
0.1 us, reltol 1e-3                        10, 1                   18, 18
as kept: code sweep, 0.1 us, KLU           16, 18                  19, 20
=========================================  ======================  =======================

The firings row (at most one) fails the copy at every setting, but reltol
1e-3 lets one ramp start through with a single firing, so it was dropped.

``error_amp_wide_tail.patch`` makes the error amplifier's tail four times
wider, which moves the core loop's crossover toward the pole at g. On the
schematics (``--schematic``, the amplifier being drawn), tt, 1.1 V, -20 C,
its ramp start rings for the whole record:

=========================================  =================================================
Setting                                    Ring, peak to peak, in the 10 us from 40/80/140 us
=========================================  =================================================
before: 0.1 us                             5.62 / 3.20 / 1.91 mV
0.5 us, 0.1 us over the last 10 us         5.43 / 0.01 / 0.00 mV
0.25 us, same window                       5.39 / 0.07 / 0.00 mV
0.2 us, same window                        5.45 / 0.17 / 0.00 mV
0.1 us, reltol 1e-3                        5.03 / 3.02 / 1.82 mV
as kept: 0.1 us, KLU                       5.62 / 3.20 / 1.91 mV
=========================================  =================================================

This copy stays inside the 3% of the start-up row at every setting (1.06%
at 0.1 us), so it shows what a coarse step does to a ring rather than a
failing bench. Every coarse setting lost the ring long before the judged
window, so the starts keep 0.1 us throughout.
