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
which comes from VDD through a resistor, is the main cause ("Envelope detector").

Load-pull at slow
-----------------

The unit cell's load-pull at tt and at slow is in "Output match". C_D moves by 1 % between them, so
C1 and the match were fixed from the typical run.

MIM spread at the band edges
----------------------------

Typical devices with the passives at each end of their spread. The kit moves the MIM and the
resistors together, so these corners carry the resistor spread as well::

    signoff sim signoff/crossings.toml ac --corner typical_passives_high,typical_passives_low

=========================  ===============  =========  ===============
Figure                     passives high    tt         passives low
=========================  ===============  =========  ===============
Gain at 1.2 GHz, dB        22.75            see README 20.37
Gain at 2.4 GHz, dB        21.11            see README 19.19
Gain ripple, dB            1.64                        1.18
S11, greatest, dB          -10.66                      -10.24
=========================  ===============  =========  ===============

The band edges move together by about 2 dB, so the spread shifts the gain rather than tilting
it, and the ripple stays under 2 dB at both ends. The corners of ``signoff/pa.toml`` carry the
same spread (passives high at slow, low at fast), and the ac bench prints gain_1g2_db and
gain_2g4_db there.

Block benches at the crossings
------------------------------

``signoff/crossings.toml`` adds the crossing corners (slow devices hot, fast devices cold at the
low supplies, and the passives against the devices) to the PA's configuration, and
``make crossings`` runs each block's bench and the whole-amplifier benches there. That target was
not run to the end for this revision, so the crossings are not yet closed. The block runs made
while the blocks were designed, at slow and 85 C and at fast, 1.62 V and -40 C, were:

=============================================  ==============  ==================
Figure                                         slow, 85 C      fast, 1.62 V, -40 C
=============================================  ==============  ==================
pa_ref settling into 1 %, ns                   41.6            36.4
pa_ref least loop phase margin, deg            64.0            52.8
Window lower edge, dBm (window bench)          2.50            3.80
Window upper edge, dBm (window bench)          8.50            9.40
Detector error with the typical constant, dB   0.77            0.57
=============================================  ==============  ==================

The pa_ref figures are from ``signoff sim signoff/pa.toml ref --corner slow --at temp=85`` and
``--corner fast --at vdd=1.62 --at temp=-40``, before its kicks were moved to a buffered enable.
The window and detector figures are from the window and det benches with the same options, with
the detector's loop at its first strength. In 8 mismatch samples at these two crossings one sample
each misread the test drive (window bench); that case is listed in signoff/pending.
