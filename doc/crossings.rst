Recorded runs outside CI
========================

These runs answer the specification's crossings and findings of the design review, and are not
part of the sign-off. ``make crossings`` repeats all of them into build/crossings/. Every figure
below is from the circuit and decks of revision 77640cd, run by ``make crossings``. A row that
misses at a crossing makes that line of the target fail, and the target goes on to the next.

Crossings of the ranges
-----------------------

``signoff/crossings.toml`` adds four corners to the PA's configuration:

==================  =======  =====  ======  ==========  ======
Corner              Devices  Temp   VDD     Passives    VDD_PA
==================  =======  =====  ======  ==========  ======
slow_hot            ss       85 C   1.62 V  high        3.0 V
fast_cold_low       ff       -40 C  1.62 V  low         3.0 V
slow_passives_low   ss       -40 C  1.62 V  low         3.0 V
fast_passives_high  ff       85 C   1.98 V  high        3.6 V
==================  =======  =====  ======  ==========  ======

The locked corners pair slow devices with high resistors at -40 C and fast devices with low
resistors at 85 C. The last two crossings turn the passives round, which is where the resistors'
own spread shows.

Every bench named in the target was run there with ``signoff sim signoff/crossings.toml BENCH
--corner slow_hot,fast_cold_low,slow_passives_low,fast_passives_high --samples 0``:

==========================================  ========  =============  =================  ==================
Figure (bench)                              slow_hot  fast_cold_low  slow_passives_low  fast_passives_high
==========================================  ========  =============  =================  ==================
P1dB at 1.7 GHz, dBm (p1db)                 10.42     11.22          12.62              10.21
Quiescent current, mA (p1db)                35.30     34.40          41.07              31.26
Active DC power, mW (p1db)                  123.9     119.6          143.2              132.2
Gain at 1.7 GHz, dB (ac)                    21.81     21.22          21.27              21.43
Least gain, 1.2 to 2.4 GHz, dB (ac)         20.50     20.28          20.21              20.20
Gain ripple, dB (ac)                        1.92      1.23           1.45               1.77
S11, greatest, dB (ac)                      -11.63    -8.72          -9.42              -10.58
Wake-up, ns (wakeup)                        75.2      61.7           76.3               38.6
mu, least to 20 GHz (stability)             1.0006    1.0005         1.0003             1.0006
Driver loop phase margin, deg (stability)   124.6     118.1          121.3              120.6
Real part at CAS, least, ohm (stability)    3.12      1.85           2.77               3.16
M1's drain over the supply orders, V        1.08      1.00           0.96               1.23
pa_ref settling into 1 %, ns (ref)          161.9     127.8          164.2              160.2
pa_ref least loop phase margin, deg (ref)   63.5      53.5           61.0               50.9
pa_ref start-up on every edge (ref)         1         1              1                  1
VBG, V (bias)                               0.582     0.596          0.586              0.601
IDET, uA (bias)                             8.85      12.96          13.81              8.30
Window low edge, dBm (window)               2.20      4.60           4.80               2.20
Window high edge, dBm (window)              8.40      10.70          10.90              8.30
Detector bias within 1 %, ns (edges)        over 160  105.8          141.2              over 160
Detector error, typical constant, dB        0.88      1.01           1.01               0.69
Comparator after a common-mode jump, ns     46.0      35.7           36.1               45.3
Test buffer phase margin, deg (mux)         81.4      78.2           79.0               74.3
Antenna power at the test drive, dBm (top)  7.00      6.64           6.69               6.65
Whole circuit, DC test and self-test (top)  1         1              1                  1
Self-test from power-down (entry)           0         1              1                  0
==========================================  ========  =============  =================  ==================

The whole amplifier keeps its gain, flatness, stability, wake-up and drain voltage at every
crossing, meets 10 dBm of P1dB, and passes its DC test and its self-test after a DC test (top
bench). The comparator comes right within 46 ns of a 0.32 V common-mode jump in 1 ns (row
comparator_cm_recovery of signoff/crossings.toml, met), which the cmp bench once read at a fixed
37 ns and missed at slow_hot. These do not hold, and are listed in signoff/pending:

* P1dB is 10.21 dBm at fast_passives_high, against the design target of 10.5 dBm. Fast and that
  crossing differ only in their resistors, so the quiescent row at fast caps I_Q there
  ("Bias reference").
* The resistors low against the transistors (fast_cold_low and slow_passives_low) put IDET 26 to
  35 % above typical and both window edges about 1.5 dB above their typical levels, outside 2 to
  4 and 8 to 10 dBm, and at slow_passives_low the stage idles at 41.07 mA, over the 39.6 mA of
  the quiescent row. The test drive still reads PASS at both (top bench).
* At slow_hot and fast_passives_high, entered straight from power-down, the first self-test frame
  misread and the later ones passed. pa_ref settles in 160 ns there and the detector's bias after
  it, so the first strobe, 173 ns after entry, comes too early. The datasheet tells the tester to
  drop the first frame after power-down.
* pa_ref settles in 128 to 164 ns against 30 (row ref_wake, pending at the locked corners too),
  and the detector's bias is not within 1 % 100 ns after EN at any crossing (row detector_wake).

Passives at typical devices
---------------------------

Typical devices with the passives at each end of their spread. The kit moves the MIM and the
resistors together, so these corners carry the resistor spread as well::

    signoff sim signoff/crossings.toml ac --corner typical_passives_high,typical_passives_low

=========================  =============  ======  =============
Figure                     passives high  tt      passives low
=========================  =============  ======  =============
Gain at 1.2 GHz, dB        23.42          22.69   21.77
Gain at 1.7 GHz, dB        22.84          22.20   21.38
Gain at 2.4 GHz, dB        21.56          21.03   20.32
Gain ripple, dB            1.86           1.66    1.45
S11, greatest, dB          -10.33         -10.27  -10.07
=========================  =============  ======  =============

The tt column is from ``make datasheet`` on the same revision.

The band edges move together by about 1.5 dB, so the spread shifts the gain rather than tilting
it, and the ripple stays under 2 dB at both ends.

VSS_PA at 1 nH
--------------

The plan's four VSS_PA down-bonds (0.16 nH) against a single 1 nH ground wire, at typical::

    signoff sim signoff/pa.toml ac stability --corner tt --at l_vss_pa=1e-9

=============================  ===========  ===================
Figure                         0.16 nH      1 nH
=============================  ===========  ===================
Least gain, dB                 21.03        18.63
Gain ripple, dB                1.66         3.71
S11, greatest, dB              -10.27       -11.85
mu, least                      1.0006       0.71 (at 6.3 GHz)
Real part at CAS, least, ohm   3.01         -1.02
=============================  ===========  ===================

With one ground wire the gain tilts by 3.8 dB across the band, over the specification's 2 dB,
and the stage is potentially unstable near 6 GHz. The four down-bonds are required.

Every coil at Q 8
-----------------

The board coils are 0402 parts at Q 30, and only the on-chip coil is at Q 8. With the board coils
at Q 8 as well, at typical::

    signoff sim signoff/pa.toml ac --corner tt --at board_q=8

The least gain falls from 21.03 to 20.88 dB and the ripple from 1.66 to 1.42 dB, since the coils'
loss is largest at the low band edge, where the gain is highest.

Load-pull at slow
-----------------

``signoff sim signoff/pa.toml loadpull --corner slow`` gives C_D = 52.0 fF, R_opt = 565 ohm and
tau = 29.4 ps for the unit cell, the figures in "Output match". C_D moves by 1 % between tt and
slow, so C1 and the match are fixed from the typical run.
