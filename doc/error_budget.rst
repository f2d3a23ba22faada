Error budget
============

The untrimmed output must hold 3 sigma / mean within 4%, so its sigma must
stay below 4.0 mV at 300 mV. We split that sigma among device groups and
hold each group's simulated share to a budget:

=============================  ===============================================  ==========  =================
Group                          Devices                                          Budget      Simulated (tt)
=============================  ===============================================  ==========  =================
NMOS pair and PMOS mirror      M1, M2 (8 units), MP1 (4 units), MPt (2 units)   2.5 mV      11.46 mV
Amplifier offsets              every MOS of error_amp and bias_ota              2.0 mV      3.55 mV
Resistor ratios                every rppd (RS1, RS2, RB, RP, divider, RZ, RC)   1.0 mV      0.29 mV
The rest                       start-up, bias leg, MNc, trim switches, dummies  the rest    0.004 mV
All devices                                                                     4.0 mV      12.6 mV
=============================  ===============================================  ==========  =================

The simulated shares come from the budget bench, ``signoff sim
signoff/satref.toml budget --corner tt --samples 40`` (tt, 1.2 V, 27 C,
design code 18). For each sample the bench runs the same netlist five times,
with mm_ok = 1 on one group and 0 elsewhere, and once with mismatch off
everywhere, and prints each group's deviation from the run without
mismatch. The kit draws its mismatch only for devices with mm_ok = 1, so the
group runs do not see the same random values as the run with every device
drawn: the sum of the four shares and the all-device deviation differ sample
by sample (sigma 9.2 and 12.6 mV over the 40 samples). Each share is
therefore the sigma of that group's own mismatch, not a split of one draw.

Gains
-----

The gain of each group follows from its share and the kit's Pelgrom
constants (A_VT = 3.9 mV um for sg13_lv_nmos, 2.2 mV um for sg13_lv_pmos):

* M1 at 4 um / 0.3 um has a threshold sigma of 3.56 mV, and M2, eight such
  units, 1.26 mV. Their difference, 3.78 mV, reaches VREF with a gain near 3:
  M1 enters V_C directly with the weight k w = 0.58, and dVgs enters V_P with
  k (1 - w) V_P / dVgs, which moderate inversion raises above its weak-
  inversion value of 1.2 because dVgs grows with the current.
* An offset at the error amplifier's input adds to dVgs with the same gain,
  so the amplifier share of 3.55 mV means an input-referred sigma near
  1.2 mV, against the 0.7 mV that the budget allows.
* The resistors are long rppd with widths of 0.5 and 1 um and stay well
  inside their budget.

Where it stands
---------------

The pair share misses its budget by a factor of 4.6, and the total by 3.2.
The cause is the choice of M1 and M2 (see the design notes). Short devices
are needed for a 0 K intercept that reaches 300 mV from a 1.1 V supply, and
4 um / 0.3 um has 1.2 um2 against the 40 um2 that the budget assumed. Bigger
devices at the same current density would need several times the supply
current. The rows budget_pair, budget_amplifiers and untrimmed_spread stay
on the pending list with these figures. The next steps are a larger pair
with the current spent there rather than in the PTAT branch, and a larger
error-amplifier input pair.
