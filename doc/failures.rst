Design failures
===============

Each entry is a failure met while building satref, with its cause and fix.

Start-up injector fought the live core
--------------------------------------

The first start-up cell had one 0.15 um / 40 um pull-down with its gate at
VDD. It sank 0.43 uA, more than the sense PMOS delivers from a live core, so
the sense node sat at mid-rail, the injector stayed half on and pulled g
against the error amplifier (V(Z) - V(X) = 16 mV, 13.9 uA supply). Four such
devices in series sink about 0.1 uA, and the sense now trips near a third of
the nominal current.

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
