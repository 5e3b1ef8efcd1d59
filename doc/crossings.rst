Recorded runs outside CI
========================

These runs answer findings of the design review and are not part of the sign-off. Each names the
command that made it. ``make crossings`` repeats all of them into build/crossings/.

VSS_PA at 1 nH
--------------

The plan's four VSS_PA down-bonds (0.16 nH) against a single 1 nH ground wire, at typical::

    signoff sim signoff/pa.toml ac --corner tt --at l_vss_pa=1e-9
    signoff sim signoff/pa.toml stability --corner tt --at l_vss_pa=1e-9

=======================  ===========  ===========
Figure                   0.16 nH      1 nH
=======================  ===========  ===========
Least gain, dB           19.41        17.23
Gain ripple, dB          1.79         3.65
S11, greatest, dB        -11.98       -13.74
mu, least                1.0006       0.995 (at 1.0 GHz)
=======================  ===========  ===========

With one ground wire the gain tilts by 3.65 dB across the band, over the specification's 2 dB, and
mu falls under 1. The 0.16 nH column is from the same commands without ``--at``.

Every coil at Q 8
-----------------

The board coils are 0402 parts at Q 30, and only the on-chip coil is at Q 8. With the board coils
at Q 8 as well, at typical::

    signoff sim signoff/pa.toml ac --corner tt --at board_q=8

The least gain falls from 19.41 to 19.26 dB and the ripple from 1.79 to 1.56 dB, since the coils'
loss is largest at the low band edge, where the gain is highest. The tilt of P1dB across the band
comes from the model, which is not built yet.

Detector at slow and fast
-------------------------

The detector bench on the whole amplifier in DC test mode, with the typical constant
(K_CAL_DB = 19.80 dB), from ``signoff run signoff/pa.toml``:

=======================  ======  ======  ======
Figure                   tt      slow    fast
=======================  ======  ======  ======
Worst error, dB          0.56    1.96    1.53
Own constant, dB         19.80   18.36   21.11
=======================  ======  ======  ======

The slow corner meets the specification's 2 dB with 0.04 dB to spare. The detector's bias current,
which comes from VDD through a resistor, is the main cause (doc/detector.rst).

Load-pull at slow
-----------------

The unit cell's load-pull at tt and at slow is in doc/match.rst. C_D moves by 1 % between them, so
C1 and the match were fixed from the typical run.
