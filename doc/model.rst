Model of the PA
===============

Design
------

The model follows the signal from the 50 ohm source to the antenna through three pieces, each
taken from a block simulation at the corner being judged. The driver turns the open-circuit
source amplitude V_s into a gate swing V_g. The output stage turns V_g into a drain current I_1
(the fundamental), which clips. The output network turns I_1 into the antenna voltage V_ant. With
Rapp's soft limiter::

    clip(x; L, p) = x / (1 + (x / L)^(2p))^(1 / (2p))

the chain at a frequency f reads::

    V_g   = clip(A_d(f) V_s; V_dsat, p_d),   A_d(f) = A_d(f0) sqrt(1 + (f0 / f_p)^2) / sqrt(1 + (f / f_p)^2)
    I_1   = clip(g_m(f) V_g; I_clip, p)
    V_ant = abs(Z_21(f)) I_1

with f0 = 1.7 GHz. The limit L is where the output flattens and the knee p sets how sharp the bend
is (p going to infinity is a hard clip). A class-A stage starts to clip when the fundamental of its
current reaches its own I_Q. How far past I_Q the limit lies and how softly the stage bends are
fitted, and I_clip is reported as a multiple of I_Q. The gain is 1 dB down where
x = L (10^(p/10) - 1)^(1/(2p)), so for the stage alone the output P1dB is::

    P1dB = abs(Z_21(f))^2 (I_clip (10^(p/10) - 1)^(1/(2p)) 10^(-1/20))^2 / (2 Z0)

which does not depend on g_m. The model finds P1dB of the whole chain by bisection on V_s, so the
driver's own compression takes its share of the 1 dB. Small-signal gain into the antenna is
20 log10(2 A_d g_m abs(Z_21)).

Z_21 is the transimpedance of the output match from the drain to the 50 ohm antenna, with the
calculator's element values from benches/match.inc: C1 and the coil L1 with its series R1 at Q 8
in shunt at the drain, L2 in series (1 nH bond, 0.16 nH of VSS_PA wires, the board trace, and
0.05 + 0.25 + 0.02 ohm of pad, bond and down-bonds), C_a in shunt, C_b in series, and L3 with its
Q-30 resistance in shunt at the antenna. The same network gives Z_11, the drain impedance.

The detector reads the drain. Its reading r = VREF - VDET follows a square law with a soft top::

    r = a V_d^2 / (1 + (V_d / V_k)^2),   V_d = abs(Z_11 / Z_21) V_ant

and the detector error is the worst difference between 10 log10(r / 1 V) + K_CAL_DB and the
antenna power over 0 to 10 dBm at 1.7 GHz, with the typical one-point constant K_CAL_DB of the
detector bench (``pa/detector_cal.py``).

Parameters
----------

``python3 -m pa.model_bench`` runs three block decks and one whole-amplifier deck through
ngspice at the corner, fits the parameters and writes them to ``model.json`` in the run folder.
``pa.model.Parameters.load`` reads that file back, and ``pa.model.p1db_across(params)`` gives the
P1dB curve across the band for the datasheet.

==============  ==========================  ==============================================================
Parameter       Equation                    Source
==============  ==========================  ==============================================================
A_d(f0), f_p    driver gain and roll-off    benches/model_driver.sp, AC from 1.2 to 2.4 GHz, G over the
                                            open-circuit source; single pole fitted to 1 / A_d^2 in f^2
V_dsat, p_d     driver compression          the same deck, 12 steps of 8 ns at 1.7 GHz from -22 to 0 dBm
                                            available, fitted in dB against the lowest step
g_m(f)          stage transconductance      g_m(f0) from the stage deck's lowest step, its shape across
                                            the band from the driver deck's AC drain current (drain held
                                            at AC ground)
I_clip, p, I_Q  stage clipping              benches/model_stage.sp, the stage with its bias and coil
                                            into the output network and the detector's tap, gate driven
                                            from 50 ohm through C_c in 16 steps of 1.5 dB, 15 ns each;
                                            I_1 = V_ant / abs(Z_21(f0))
a, V_k          detector law                benches/model_det.sp, pa_det with pa_ref, drain driven
                                            through 32 ohm at 0, 5 and 10 dBm antenna equivalents
Z_21, Z_11      output network              benches/match.inc, written by the match calculator
==============  ==========================  ==============================================================

The block decks have every supply and ground behind the bond wires and decaps of pa_top, and
pa_ref feeds every bias, so each block sees the same bias and wiring as in the whole amplifier.
The corner's models and cells come from signoff (``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``),
with the output stage and the detector core extracted from their layout. The bench then runs
benches/p1db.sp, the p1db bench's own deck, in its own folder and reads it with the same
``pa.post`` code, so the transistors' P1dB is simulated by this bench and shared with no other.

Results
-------

Every figure below is from ``signoff sim signoff/pa.toml model --corner C --samples 0`` at tt,
slow and fast on the circuit and decks of revision 435b589 (``make datasheet``). The P1dB and gain
of the transistors come from the whole amplifier with the drawn and extracted stage and detector
core.

===================================================  ======  ======  ======
Figure                                               tt      slow    fast
===================================================  ======  ======  ======
P1dB at 1.7 GHz, model (dBm)                         12.28   12.64   11.72
P1dB at 1.7 GHz, transistors (dBm)                   11.98   12.26   11.50
Model against transistors (dB), at most 0.5          0.30    0.39    0.22
P1dB at 1.2 GHz, model (dBm)                         11.92   12.29   11.37
P1dB at 2.4 GHz, model (dBm)                         12.57   12.92   12.01
P1dB flatness, 1.2 to 2.4 GHz (dB), stretch 0.5      0.65    0.62    0.64
Small-signal gain at 1.7 GHz, model (dB)             22.36   23.08   20.20
Small-signal gain at 1.7 GHz, transistors (dB)       22.25   23.00   20.10
I_Q (mA)                                             36.79   35.41   37.99
I_clip / I_Q                                         1.48    1.71    1.26
Stage knee p                                         1.48    1.39    1.69
Driver limit V_dsat (V)                              0.59    0.53    0.64
Driver pole f_p (GHz)                                3.91    3.97    4.10
Detector error, model, typical constant (dB)         1.45    1.54    0.92
Bench time, one thread, 8 runs on 8 cores (s)        193     232     229
===================================================  ======  ======  ======

The stage's clip fits its 16 steps within 0.014 to 0.025 dB rms, the driver's within 0.03 to
0.04 dB, the single pole the driver's AC gain within 0.04 dB, and the detector law its three
readings within 0.20 to 0.51 dB. Of each bench's time the whole-amplifier transient takes 109 to
149 s, the stage deck 41 to 43 s, and the driver and detector decks 13 to 25 s each.

The model's small-signal gain sits 0.08 to 0.12 dB above the whole amplifier's, and its P1dB 0.22
to 0.39 dB above, so the row is met at every corner. It is not the bond wires: with every bond of
the driver and stage decks replaced by 1 mohm (a run of both decks at tt on the revision that
added the model), the model's gain rose by a further 0.20 dB and its clip current moved by 0.2 %.

Block runs for mismatch samples
-------------------------------

The p1db bench takes about 135 s a run, too long to repeat for every mismatch sample in CI. The
bench ``model_blocks`` (``python3 -m pa.model_bench --blocks``) runs only what the model needs on
the sample's own transistors. These are the bias bench's deck (the whole IP idling in transmit, about
10 s), the driver deck and the stage deck. It then prints the model's P1dB and the active power. The
driver and stage figures are fitted exactly as in the model bench, and the detector deck and the
whole-amplifier transient are left out.

Active power is the larger of the idle power and the power at P1dB, as the p1db bench takes it. The
idle power is the bias deck's, from both supplies. The rise at P1dB is read from the block decks.
The model's P1dB gives the antenna amplitude, the stage deck gives the gate swing and the VDD_PA
current at that amplitude (between its steps), and the driver deck gives the VDD current at that
gate swing. The sum is added to the idle power. Both decks have every supply behind the bond wires
and decaps of pa_top, and the rise is taken against each deck's own idle current.

The rows ``p1db_mismatch`` (at least 10 dBm, at fast) and ``active_power_mismatch`` (at most 160
mW, at tt) judge its figures on the eight fixed seeds. The runs of ``model_blocks`` at fast and at
tt with 8 samples in the signoff run of ``signoff/pa.toml`` on 435b589 gave:

======  ===========  ===========  ==============  ===============
Sample  P1dB, fast   P1dB, tt     Power, tt (mW)  I_Q, tt (mA)
        (dBm)        (dBm)        at most 160     bias deck
======  ===========  ===========  ==============  ===============
1       11.37        11.97        155.8           39.25
2       11.55        12.08        143.9           36.68
3       11.58        12.19        137.4           34.42
4       12.09        12.67        138.2           34.89
5       12.22        12.74        150.7           38.79
6       11.34        11.95        152.5           38.48
7       11.74        12.41        147.3           37.18
8       11.38        11.82        141.6           35.64
======  ===========  ===========  ==============  ===============

A run takes about 60 s on one core (bias deck 4 to 8 s, driver deck 13 to 19 s, stage deck 34 to
45 s), against about 135 s for the p1db bench alone. At tt the power at P1dB sits 2.4 to 4.4 mW
above the idle power in every sample, and at fast it sits 2.7 to 5.1 mW below.

Note that ngspice draws a seed's mismatch device by device in netlist order, so the bias deck,
the driver deck and the stage deck each see their own draw of the same seed. A sample's P1dB is
therefore the model's on the block decks' transistors, not on the whole IP's, and its power adds
the bias deck's idle to the block decks' rise. Both are honest mismatch samples, but the I_Q that
the stage deck reports (``stage_iq_ma``) differs from the bias deck's (``iq_ma``) in the same
sample.

Flatness across the band
------------------------

The stretch row asks for P1dB flat within 0.5 dB across 1.2 to 2.4 GHz at typical. The model gives
0.65 dB, so the stretch goal is missed. Because the stage clips on current, P1dB follows abs(Z_21)^2,
which rises by 0.68 dB from 1.2 to 2.4 GHz with every loss of the network in place. Nearly all of
it is the coil at Q 8. Its series resistance is fixed, so it takes more of the drain current at
the bottom of the band, where the coil's reactance is lowest. With the coil alone lossy, abs(Z_21)
spans 0.56 dB, with the coil lossless 0.16 dB, and for the lossless network 0.08 dB (these come
from ``pa.model.Network`` with the resistances set to zero). The specification fixes the coil at
Q 8, so we leave the network as it is.

Planted fault
-------------

tests/faults/driver_load_width.patch draws the driver's PMOS load 40 um wide in place of 400 um,
so the driver runs at a tenth of its current. On a patched copy of this revision it moved the
model and failed the P1dB and gain rows:

=============================================  ======  ======  ======
Figure under the fault                         tt      slow    fast
=============================================  ======  ======  ======
P1dB, model bench's transistors (dBm)          -5.39
P1dB, p1db bench (dBm), at least 10                    -5.00   -8.57
P1dB, model (dBm)                              -4.30
Driver limit V_dsat, model (V)                 0.033
Model against transistors (dB)                 1.09
Least gain, ac bench (dB), at least 12         11.47   12.61   8.15
=============================================  ======  ======  ======

The model and P1dB figures are from ``signoff sim signoff/pa.toml model --corner tt`` on the
patched copy and from ``signoff sim signoff/pa.toml p1db --corner slow`` and ``--corner fast``
there, and the gains from ``signoff sim signoff/pa.toml ac`` at each corner on a second patched
copy. Its [[fault]] entry names the gain row, because a fault reruns its row at every corner and
the ac bench takes seconds where the p1db bench takes minutes. Under the fault the driver compresses from the lowest
step, so Rapp's limiter fits its steps only within 3.9 dB rms, and the model then misses the
transistors by 1.09 dB. The model holds only while each block is linear at the lowest step.

What was not run
----------------

* The model was not run at the crossings of ``signoff/crossings.toml``. With mismatch it runs only
  on its block decks (``model_blocks``), and the model bench itself was not run on the samples.
* P1dB across the band on transistors comes from the p1db_band and p1db_ranges benches at the ends
  of the supply and temperature ranges ("Recorded runs outside CI"). At tt's nominal supplies
  and temperature the model is the only source for it.
* The detector error of the model was not compared with the detector bench on this revision.
* The model bench under the planted fault was run at tt only, and the p1db bench at slow and fast
  only.
