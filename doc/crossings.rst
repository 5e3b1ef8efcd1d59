Recorded runs outside CI
========================

These runs answer the specification's crossings and findings of the design review, and are not
part of the sign-off. ``make crossings`` repeats all of them into build/crossings/. Every figure
below is from the circuit and decks of revision 435b589, run by ``make crossings``, unless its
paragraph names another run. A row that misses at a crossing makes that line of the target fail,
and the target goes on to the next.

Crossings of the ranges
-----------------------

``signoff/crossings.toml`` adds these corners to the PA's configuration:

==========================  =======  =====  ======  ==========  ======
Corner                      Devices  Temp   VDD     Passives    VDD_PA
==========================  =======  =====  ======  ==========  ======
slow_hot                    ss       85 C   1.62 V  high        3.0 V
fast_cold_low               ff       -40 C  1.62 V  low         3.0 V
slow_passives_low           ss       -40 C  1.62 V  low         3.0 V
fast_passives_high          ff       85 C   1.98 V  high        3.6 V
typical_hot_low             tt       85 C   1.62 V  typical     3.0 V
fast_hot_low                ff       85 C   1.62 V  low         3.0 V
fast_hot_low_passives_high  ff       85 C   1.62 V  high        3.0 V
==========================  =======  =====  ======  ==========  ======

The locked corners pair slow devices with high resistors at -40 C and fast devices with low
resistors at 85 C. slow_passives_low, fast_passives_high and fast_hot_low_passives_high turn the
passives round, which is where the resistors' own spread shows. The last three corners are the
hot end with both supplies low, where P1dB is least (next section).

Every bench named in the target was run at the first four with ``signoff sim
signoff/crossings.toml BENCH --corner slow_hot,fast_cold_low,slow_passives_low,fast_passives_high
--samples 0``:

==========================================  ========  =============  =================  ==================
Figure (bench)                              slow_hot  fast_cold_low  slow_passives_low  fast_passives_high
==========================================  ========  =============  =================  ==================
P1dB at 1.7 GHz, dBm (p1db)                 10.49     11.26          12.74              9.99
Quiescent current, mA (p1db)                35.40     34.97          41.24              31.21
Active DC power, mW (p1db)                  125.1     121.4          144.3              132.2
Gain at 1.7 GHz, dB (ac)                    21.89     21.36          21.32              21.47
Least gain, 1.2 to 2.4 GHz, dB (ac)         20.56     20.40          20.25              20.23
Gain ripple, dB (ac)                        1.94      1.26           1.46               1.77
S11, greatest, dB (ac)                      -11.52    -8.68          -9.39              -10.47
Wake-up, ns (wakeup)                        80.6      65.6           79.6               104.1
mu, least to 20 GHz (stability)             1.0008    1.0007         1.0007             1.0008
Driver loop phase margin, deg (stability)   124.5     118.0          121.2              120.6
Real part at CAS, least, ohm (stability)    2.98      1.01           2.71               2.22
M1's drain over the supply orders, V        1.10      1.02           0.98               1.24
pa_ref settling into 1 %, ns (ref)          161.9     127.8          164.2              160.2
pa_ref least loop phase margin, deg (ref)   63.5      53.5           61.0               50.9
pa_ref start-up on every edge (ref)         1         1              1                  1
VBG, V (bias)                               0.582     0.596          0.586              0.601
IDET, uA (bias)                             8.85      12.96          13.81              8.30
Window low edge, drain-scale dBm (window)   2.20      4.60           4.80               2.20
Window high edge, drain-scale dBm (window)  8.40      10.70          10.90              8.30
Detector bias within 1 %, ns (edges)        over 160  105.8          141.2              over 160
Detector error, typical constant, dB        0.88      1.02           1.01               0.70
Comparator after a common-mode jump, ns     46.0      35.7           36.1               45.3
Test buffer phase margin, deg (mux)         81.4      78.2           79.0               74.3
Antenna power at the test drive, dBm (top)  7.10      6.78           6.75               6.69
Whole circuit, DC test and self-test (top)  1         1              1                  1
Self-test from power-down (entry)           0         1              1                  0
==========================================  ========  =============  =================  ==================

The whole amplifier keeps its gain, flatness, stability and drain voltage at every crossing, and
passes its DC test and its self-test after a DC test (top bench). With each device corner's own
passives it meets 10 dBm of P1dB and wakes within 100 ns. The comparator comes right within 46 ns
of a 0.32 V common-mode jump in 1 ns (row comparator_cm_recovery of signoff/crossings.toml, met),
which the cmp bench once read at a fixed 37 ns and missed at slow_hot. These do not hold, and
are listed in signoff/pending:

* At fast_passives_high P1dB at 1.7 GHz is 9.99 dBm, under the specification's 10 dBm, and the
  wake-up takes 104.1 ns against 100. Fast and that crossing differ only in their resistors,
  which take I_Q to 31.21 mA there, under the quiescent row's 32.4 mA ("Bias reference",
  resistor spread). The output overshoots by
  1.09 dB about 97 ns after EN, while pa_ref's IBIAS comes back from twice its level, because
  pa_ref's kicks scale with VDD ("Design failures", kicks scale with VDD).
* The resistors low against the transistors (fast_cold_low and slow_passives_low) put IDET 27 to
  35 % above typical and both window edges about 1.5 dB above their typical levels, outside 2 to
  4 and 8 to 10 dBm, and at slow_passives_low the stage idles at 41.24 mA, over the 39.6 mA of
  the quiescent row. The test drive still reads PASS at both (top bench).
* At slow_hot and fast_passives_high, entered straight from power-down, the first self-test frame
  misread and the later ones passed. pa_ref settles in 160 ns there and the detector's bias after
  it, so the first strobe, 173 ns after entry, comes too early. The datasheet tells the tester to
  drop the first frame after power-down.
* pa_ref settles in 128 to 164 ns against 30 (row ref_wake, pending at the locked corners too),
  and the detector's bias is not within 1 % 100 ns after EN at any crossing (row detector_wake).

P1dB across the band at the hot end
-----------------------------------

The p1db_band bench steps the available power 25 ns at a time from -40 dBm, with the gain at
-40 and -30 dBm as the small-signal reference, at 1.2, 1.7 and 2.4 GHz::

    signoff sim signoff/crossings.toml p1db_band --corner slow_hot,typical_hot_low,fast_hot_low,fast_hot_low_passives_high

==========================  =======  ========  ========  ========
P1dB, dBm                   I_Q, mA  1.2 GHz   1.7 GHz   2.4 GHz
==========================  =======  ========  ========  ========
slow_hot                    35.40    10.13     10.50     10.45
typical_hot_low             36.01    10.23     10.61     10.50
fast_hot_low                35.83    10.18     10.42     10.12
fast_hot_low_passives_high  29.44    9.09      9.15      8.83
==========================  =======  ========  ========  ========

The same deck at both ends of each supply range and of the temperature range, at 1.2, 1.7 and
2.4 GHz, for tt, slow and fast with their own passives (bench p1db_ranges, 72 runs)::

    signoff sim signoff/crossings.toml p1db_ranges --corner tt,slow,fast --samples 0

Row p1db_band_ranges is met: the least P1dB is 10.23 dBm at tt, 10.13 at slow (both at 1.2 GHz)
and 10.12 at fast (2.4 GHz), each at 85 C with both supplies low, and the greatest 13.40 dBm. So
P1dB is at least 10 dBm from 1.2 to 2.4 GHz over both supply ranges and the temperature range
for each device corner with its own passives. With the resistors high against fast devices at
this end it is 8.83 to 9.15 dBm, listed in signoff/pending: I_Q falls to 29.44 mA there, and the
stage clips on its current.

Passives at typical devices
---------------------------

Typical devices with the passives at each end of their spread. The kit moves the MIM and the
resistors together, so these corners carry the resistor spread as well::

    signoff sim signoff/crossings.toml ac --corner typical_passives_high,typical_passives_low

=========================  =============  ======  =============
Figure                     passives high  tt      passives low
=========================  =============  ======  =============
Gain at 1.2 GHz, dB        23.47          22.74   21.83
Gain at 1.7 GHz, dB        22.89          22.26   21.44
Gain at 2.4 GHz, dB        21.59          21.07   20.37
Gain ripple, dB            1.87           1.67    1.46
S11, greatest, dB          -10.23         -10.18  -10.00
=========================  =============  ======  =============

The tt column is from ``signoff sim signoff/pa.toml ac stability --corner tt --samples 0`` on the
same revision.

The band edges move together by about 1.5 dB, so the spread shifts the gain rather than tilting
it, and the ripple stays under 2 dB at both ends.

VSS_PA at 1 nH
--------------

The plan's four VSS_PA down-bonds (0.16 nH) against a single 1 nH ground wire, at typical::

    signoff sim signoff/pa.toml ac stability --corner tt --at l_vss_pa=1e-9

=============================  ===========  ===================
Figure                         0.16 nH      1 nH
=============================  ===========  ===================
Least gain, dB                 21.07        18.65
Gain ripple, dB                1.67         3.74
S11, greatest, dB              -10.18       -11.78
mu, least                      1.0008       0.82 (at 5.6 GHz)
Real part at CAS, least, ohm   2.73         -1.95
=============================  ===========  ===================

The 0.16 nH column is the tt run named above. With one ground wire the gain tilts by 3.7 dB
across the band, over the specification's 2 dB, and the stage is potentially unstable near
6 GHz. The four down-bonds are required.

Every coil at Q 8
-----------------

The board coils are 0402 parts at Q 30, and only the on-chip coil is at Q 8. With the board coils
at Q 8 as well, at typical::

    signoff sim signoff/pa.toml ac --corner tt --at board_q=8

The least gain falls from 21.07 to 20.92 dB and the ripple from 1.67 to 1.43 dB, since the coils'
loss is largest at the low band edge, where the gain is highest.

Load-pull at slow
-----------------

``signoff sim signoff/pa.toml loadpull --corner slow`` gives C_D = 52.0 fF, R_opt = 565 ohm and
tau = 29.4 ps for the unit cell, the figures in "Output match". C_D moves by 1 % between tt and
slow, so C1 and the match are fixed from the typical run.
