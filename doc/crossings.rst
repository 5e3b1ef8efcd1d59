Recorded runs outside CI
========================

These runs answer the specification's crossings and findings of the design review, and are not
part of the sign-off. ``make crossings`` repeats all of them into build/crossings/. Every figure
below is from revision cb1f229 unless a section says otherwise. That revision came before the
self-test sequencer and the KLU solver, and these runs were not repeated after them.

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

Every bench of the PA's configuration was run there with ``signoff sim signoff/crossings.toml
BENCH --corner slow_hot,fast_cold_low,slow_passives_low,fast_passives_high --samples 0``:

==========================================  ========  =============  =================  ==================
Figure (bench)                              slow_hot  fast_cold_low  slow_passives_low  fast_passives_high
==========================================  ========  =============  =================  ==================
P1dB at 1.7 GHz, dBm (p1db)                 10.90     10.96          13.12              9.82
Quiescent current, mA (p1db)                34.44     33.28          41.89              29.69
Gain at 1.7 GHz, dB (ac)                    21.97     21.56          21.42              21.67
Least gain, 1.2 to 2.4 GHz, dB (ac)         20.64     20.56          20.34              20.37
Gain ripple, dB (ac)                        1.96      1.34           1.49               1.90
S11, greatest, dB (ac)                      -11.88    -8.83          -9.43              -10.90
Wake-up, ns (wakeup)                        40.9      37.1           37.1               43.1
mu, least to 20 GHz (stability)             1.0006    1.0005         1.0003             1.0006
Driver loop phase margin, deg (stability)   129.1     119.5          122.2              123.1
Real part at CAS, least, ohm (stability)    3.01      0.49           2.69               2.21
M1's drain over the supply orders, V        1.21      1.09           1.08               1.33
pa_ref IBIAS, uA (ref)                      19.25     19.52          24.34              15.68
pa_ref settling into 1 %, ns (ref)          71.8      41.4           46.4               66.3
pa_ref least loop phase margin, deg (ref)   63.2      51.8           56.8               56.2
pa_ref start-up on every edge (ref)         1         1              1                  1
Window low edge, dBm (window)               2.50      3.30           3.29               2.70
Window high edge, dBm (window)              8.60      9.30           9.30               8.70
Reading at 6 dBm against tt, dB (det)       +0.66     -0.33          -0.13              +0.23
Test buffer phase margin, deg (mux)         81.4      78.2           79.0               74.3
Detector error, typical constant, dB        1.11      0.44           not run            not run
==========================================  ========  =============  =================  ==================

The whole amplifier keeps its gain, flatness, stability, wake-up and drain voltage at every
crossing, and the window edges stay within 1 dB of typical (3.00 and 9.00 dBm). Two things
do not hold:

* The bias current follows the resistors. pa_ref puts VBG across n-diffusion, whose process
  spread and temperature coefficient cancel at the locked corners but add at the passives
  crossings. The output stage then idles at 29.7 and 41.9 mA against 36, outside the 10 % of
  the quiescent current row, and P1dB falls to 9.82 dBm at fast_passives_high, under the
  specification's 10 dBm. This is listed in signoff/pending ("Design failures", bias current at
  the passives crossings).
* At slow_hot the cmp bench misread the first fixed reading after two of its common-mode jumps
  (steps 6 and 12), so cmp_ok was 0 there. The preamplifiers settle more slowly when slow and
  hot, and the bench jumps the common mode by 0.3 V in one step, which the detector's outputs
  never do. The comparator's edges were exact (20.00 and 60.00 mV) and the window bench at the
  same crossing reads 2.50 and 8.60 dBm. The cmp bench at fast_cold_low passed; it was not run
  to the end at the two passives crossings.

Not run on revision cb1f229 for lack of time: the detector bench at the two passives crossings,
the top bench at all four crossings, and the cmp bench at the passives crossings. These are
listed in signoff/pending.

The detector errors are from ``python3 -m pa.detector --data`` on the crossing runs of the
detector bench, with the typical constant.

Passives at typical devices
---------------------------

Typical devices with the passives at each end of their spread. The kit moves the MIM and the
resistors together, so these corners carry the resistor spread as well::

    signoff sim signoff/crossings.toml ac --corner typical_passives_high,typical_passives_low

=========================  =============  ======  =============
Figure                     passives high  tt      passives low
=========================  =============  ======  =============
Gain at 1.2 GHz, dB        23.55          22.84   21.95
Gain at 1.7 GHz, dB        22.96          22.34   21.54
Gain at 2.4 GHz, dB        21.66          21.14   20.45
Gain ripple, dB            1.89           1.70    1.50
S11, greatest, dB          -10.55         -10.48  -10.26
=========================  =============  ======  =============

The band edges move together by about 1.5 dB, so the spread shifts the gain rather than tilting
it, and the ripple stays under 2 dB at both ends.

VSS_PA at 1 nH
--------------

The plan's four VSS_PA down-bonds (0.16 nH) against a single 1 nH ground wire, at typical::

    signoff sim signoff/pa.toml ac stability --corner tt --at l_vss_pa=1e-9

=============================  ===========  ===================
Figure                         0.16 nH      1 nH
=============================  ===========  ===================
Least gain, dB                 21.14        18.75
Gain ripple, dB                1.70         3.78
S11, greatest, dB              -10.48       -12.05
mu, least                      1.0005       0.48 (at 6.3 GHz)
Real part at CAS, least, ohm   positive     -2.1
=============================  ===========  ===================

With one ground wire the gain tilts by 3.8 dB across the band, over the specification's 2 dB,
and the stage is potentially unstable near 6 GHz. The four down-bonds are required.

Every coil at Q 8
-----------------

The board coils are 0402 parts at Q 30, and only the on-chip coil is at Q 8. With the board coils
at Q 8 as well, at typical::

    signoff sim signoff/pa.toml ac --corner tt --at board_q=8

The least gain falls from 21.14 to 20.99 dB and the ripple from 1.70 to 1.46 dB, since the coils'
loss is largest at the low band edge, where the gain is highest.

Load-pull at slow
-----------------

``signoff sim signoff/pa.toml loadpull --corner slow`` gives C_D = 52.0 fF, R_opt = 565 ohm and
tau = 29.4 ps for the unit cell, the figures in "Output match". C_D moves by 1 % between tt and
slow, so C1 and the match are fixed from the typical run.
