Bias reference (pa_ref)
=======================

Design
------

``pa_ref`` is the IP's one reference. It is a current-mode bandgap on the 1.8 V rail. It gives the
driver and the output stage's bias a current that is flat over temperature. It gives the detector
and the comparator a current that, times a ``res_high_po``, gives a flat voltage. It also gives
those two blocks a bandgap voltage VBG of about 0.6 V. It is sized to settle within a few tens of
nanoseconds of EN, which is why it runs at 20 uA a branch and draws about 350 uA.

The core has two branches, fed by matched cascoded PMOS copies of one 20 uA unit (low-VT, 4/1.5 um).
Branch A is one small vertical PNP (``pnp_05v5_W0p68L0p68``) with a 55 kohm divider across it.
Branch B is eight of the same PNPs behind R0 (10 kohm), also with a 55 kohm divider. The amplifier
forces the two divider taps to be equal, so V_A = V_B, and each branch then carries

    I = V_EB / R1 + V_T ln 8 / R0

which is about 20 uA. R1/R0 = 5.5 makes I times any ``res_high_po`` flat over temperature. The
small PNP at about 6 uA has a V_EB near 0.8 V with a smaller slope than the large one, so the
ratio is lower than the textbook 10. The taps sit at 0.6 of V_EB, which leaves the amplifier's
low-VT PMOS inputs room for their tail at 1.62 V. The amplifier drives OUT1, the gate of the
nfet_01v8 sinks (10 uA units of 8/2 um). Four of them pull two units out of the PMOS diode, which
is two units wide so that its gate node stays fast, one each gives IDET and ICMP, and two sink the
VBG follower.

We use the small PNP and short resistors because the loop has to be fast. With the first cut's
245 kohm branches and eight large PNPs, a pole near 1 MHz sat inside the loop, and the loop
crossed over at a few MHz. Now node B is at a few kohm. Loop 1 crosses over near 10 MHz, below
the poles that the matching-sized units and inputs put at PG1 and at the taps.

VBG is two units into R3, four 60 kohm ``res_high_po`` in parallel with the geometry of the users'
R_REF, so IDET times R_REF equals the voltage on R3. A source follower (VF) copies that node to the
VBG pin. Its replica VR runs at the follower's current density, and both have their bodies at
their sources, which keeps their gate node low enough for the cascoded copies at 1.62 V.

IDRV and IBIAS must not follow the 14 % corner spread of ``res_high_po``. A second loop forces VBG
onto node Y, which carries an n-diffusion resistor RA (``res_generic_nd``) to VSS and RB
(``res_high_po``) to the emitter of a spare large PNP fed with one unit. RA sets the current. RB
draws about a sixth of RA's current towards the falling emitter voltage, which turns RA's tc1 of
1.4e-3 into a slight rise of IBIAS with temperature. The loop's output gate (OUT2) drives the IDRV
sink (three units) and the IBIAS sink (two units), which are 16/4 um like the loop's own sinks.
Why RA is mostly wide with a narrow part, and why IBIAS rises with temperature, is explained in
"Quiescent current against resistor spread" below.

Both amplifiers are 5T stages with nfet_01v8 loads at about the current density of the sinks, so
their mirror node sits near the level of the output and the systematic offset stays small at
every corner. Loop 1's amplifier has 96/2 um low-VT inputs over 16/2 um loads, because its offset,
doubled by the taps, sets most of VBG's spread. Loop 2's has 8/4 um inputs, whose low gm lets a
small capacitor compensate it.

Every sink and every PMOS copy that sets an output is cascoded. The cascode biases come from two
resistor-fed diodes, and MIM capacitors from EN and ENB kick them to near their operating point
at EN's edge. With EN low every PMOS gate is pulled to VDD, every NMOS gate and VBG to VSS, the
cascode biases are cut, and a pfet_01v8 switch cuts the supply of the uncascoded copies (amplifier
tails, PQ, PS), which would otherwise leak 1 uA at fast.

Start-up
--------

At EN's rising edge, a MIM capacitor from EN lifts each compensation node (OUT1Z, OUT2Z) by about a
third of VDD, which lands the sink gates near their operating point. Below the PNPs' turn-on both
core branches are plain resistors, and the amplifier sees nothing but its own offset. A start-up
that only leaves the zero-current state is therefore not enough. Ours stays engaged until Q1 itself
carries current. A spare small PNP (QS) is fed with 1/8 of a unit, and a current comparator (CA
against CS through a PMOS mirror) releases the injector only when V_EB of Q1 exceeds that of QS.
Until then the injector, a long low-VT PMOS with a limited current, pulls OUT1 up. S is held high
while EN is low, so the injector acts from the start of EN. A long PMOS keeps S high at zero
current, so the start-up engages again if the core ever collapses.

A supply ramp with EN high brings no kick. At slow with mismatch, the core mirror can then leave TB
above TA while the PNPs are still off, and the core amplifier holds OUT1 down against the weak
injector. Three of eight mismatch samples at slow stayed there after the 1 us ramp. A second,
strong injector is therefore armed about 150 ns after enable by an RC delay (365 kohm and 0.58 pF,
reset while EN is low) and acts only while S is high. It is fed from its own switch, because an
early version that took the delay's current from the cascode bias resistor moved VCN by enough to
add 20 ns of settling.

Loops
-----

Both loops are broken inside ``pa_ref_body`` at the amplifier outputs. ``pa_ref`` ties OUT1 to
OUT1G and OUT2 to OUT2G, and the ref testbench puts a Tian probe in each on a second copy. Loop 1
has 1.6 pF with a 2.3 kohm zero on OUT1, and loop 2 has 0.8 pF with a 7 kohm zero on OUT2. The
kick capacitors (2.0 and 0.8 pF, from ENK) also load these nodes, because ENK is a low impedance.
The larger capacitors came with the matching sizes. With the old 0.29 and 0.39 pF, the slower
gate node PG1 and the larger input pair put loop 1 at -28 deg and loop 2 at 3 deg.

Unusual sizes
-------------

==================  =====================================  ===============================================
Device              Size                                   Reason
==================  =====================================  ===============================================
every PMOS          ``pfet_01v8_lvt``                      a ``pfet_01v8`` needs 1.2 V of V_SG at slow
PMOS units          4/1.5 um, in triode under cascodes     low gm/I_D, so the threshold mismatch of
                                                           10.9 mV um moves a unit far less than in the
                                                           old 8/0.5 um units near weak inversion
PC, PC2             two units                              a diode of twice the gm keeps PG1's pole above
                                                           loop 1's crossover
IN, IP (loop 1)     96/2 um                                the taps double the amplifier's offset
Loop 2's sinks      16/4 um                                IBIAS and IDRV copy them one to one
Q1, Q2A to Q2H, QS  ``pnp_05v5_W0p68L0p68``                a sixteenth of the large PNP's junction capacitance
R1A, R2A            ``res_high_po`` 1.41 x 95.4 um         above each tap
R1B, R2B            ``res_high_po`` 1.41 x 143.2 um        below each tap
R0                  ``res_high_po`` 1.41 x 43.4 um         R1/R0 = 5.5 for the small PNP
RAN                 ``res_generic_nd`` 0.42 x 45.9 um      half of RA, narrow so that the kit's width shift
                                                           lifts I_Q at ss and lowers it at ff
RA                  ``res_generic_nd`` 3 x 316 um          least sheet spread of the kit's resistors, wide
                                                           so that its width hardly moves
RB                  ``res_high_po`` 2.85 x 410 um          a ``res_generic_nd`` this long put several pF of
                                                           junction capacitance on Y
VR, VF              ``nfet_01v8_lvt`` 20/1 um, body at     keep P (VBG plus V_GS) low enough for the cascoded copy at 1.62 V
                    source
K1                  ``cap_mim_m3_1`` 32 x 32 um from ENK   lands OUT1 near its operating point at EN
K2                  ``cap_mim_m3_1`` 20 x 20 um from ENK   lands OUT2 near its operating point at EN
S0                  ``pfet_01v8`` 0.42/20 um, gate at VSS  about 0.1 uA into S; a gate on ENB kicked S below ground at EN's rise
SUP                 ``pfet_01v8`` 40/0.5 um, gate on ENB   cuts the leakage of the uncascoded copies in power-down
==================  =====================================  ===============================================

Ports
-----

=====  ============  ==========  =================================================
Port   Kind          At tt       Use
=====  ============  ==========  =================================================
EN     input         1.8 V       high is on
IDRV   current sink  30.0 uA     flat over temperature; pin from 0.4 V to VDD - 0.4 V
IBIAS  current sink  20.0 uA     as IDRV
IDET   current sink  9.9 uA      VBG / R_REF, R_REF a 60 kohm ``res_high_po``
ICMP   current sink  9.9 uA      as IDET
VBG    voltage       0.606 V     gates only, up to 0.5 pF
VDD    supply        1.8 V       1.62 to 1.98 V
VSS    ground
=====  ============  ==========  =================================================

Verification
------------

``benches/ref.sp`` loads each sink with a PMOS diode to VDD (``pfet_01v8`` 10/0.5 um for the
20 uA outputs, 5/0.5 um for the 10 uA ones) and VBG with 0.5 pF, and drives EN through 50 ohm with
1 ns edges. EN rises three times, after 200 ns of power-down, after 100 ns off and after 20 ns off.
Then the supply falls and ramps back with EN high, once in 1 us and once in 10 ns. The operating
point is the average over the 100 ns before EN first falls.

``ref_settle_ns`` is the last time that any of the five outputs is more than 1 % from its operating
point, the worst of the three EN edges. ``ref_start_ok`` is 1 when every edge and both ramps end
within 1 % of the operating point over their last 50 ns, and that operating point is the bandgap's.
That means S released, V_A and V_B within 10 mV, and the outputs on. Accuracy is judged from the
printed figures, not by this flag. ``ref_pm_deg`` is the lesser margin of the two loops, from Tian
probes on a second copy. It is forced to 0 if that copy is not at its operating point. The
testbench also measures an RC of 10 ns (46.05 ns into 1 %) and a two-pole loop (51.9 deg), and
fails its figures if either answer is off. A ``.noise`` run compares a lone 60 kohm
``res_high_po`` with an ideal resistor, to show that the kit's poly resistor makes thermal noise.

Results
-------

The figures are from the schematic. The columns are the runs ``signoff sim signoff/pa.toml ref
--corner tt,slow,fast --samples 0 -j 3 --out build/sim-ref-f1``.

==================================  =======  =======  =======  ================
Figure                              tt       slow     fast     Goal
==================================  =======  =======  =======  ================
IDRV (uA)                           29.98    30.28    29.15    30, within 5 %
IBIAS (uA)                          20.00    20.24    19.44    20, within 5 %
IDET, ICMP (uA)                     9.87     9.17     10.78    VBG / R_REF
IDET times R_REF (V)                0.5928   0.6040   0.5744   within 2 %
VBG (V)                             0.6057   0.5960   0.6131   within 2 %
Whole block with outputs (uA)       348.8    329.0    377.9    about 300
Power-down (uA)                     0.003    0.010    0.288    0.3 at fast
Settling into 1 % after EN (ns)     38.1     41.0     39.4     30 at slow, 40 at tt and fast
Phase margin, loop 1 (deg)          53.9     61.8     52.3     45
Loop 1 crossover (MHz)              35.8     29.9     35.2
Phase margin, loop 2 (deg)          91.0     96.5     84.1     45
Loop 2 crossover (MHz)              45.8     25.8     50.0
Start-up flag                       1        1        1        1
res_high_po noise over ideal R      1.000    1.000    1.000    1
==================================  =======  =======  =======  ================

Over temperature at tt (``signoff sim signoff/pa.toml ref --corner tt --at temp=-40,85 --samples 0
-j 3 --out build/sim-ref-ftemp``), VBG is 0.6101, 0.6057 and 0.6020 V at -40, 27 and 85 C. IDET times R_REF is
0.6013, 0.5928 and 0.5827 V, and IDRV is 30.81, 29.98 and 29.46 uA. Loop 1 keeps 50.2 deg at
-40 C, and settling is 32.9 and 42.3 ns.

The crossings are the same run with ``--corner slow --at temp=85 --out build/sim-ref-fx1`` and
``--corner fast --at vdd=1.62 --at temp=-40 --out build/sim-ref-fx2``:

=================================  ==========  ===========  ========  ===========  ==========
Crossing                           IDRV (uA)   IDET x R     VBG       Settle (ns)  Least PM
=================================  ==========  ===========  ========  ===========  ==========
slow process, 1.62 V, 85 C         28.83       0.5823 V     0.5892 V  41.6         64.0 deg
fast process, 1.62 V, -40 C        29.24       0.5984 V     0.6030 V  36.4         52.8 deg
=================================  ==========  ===========  ========  ===========  ==========

Both crossings start and end at their operating point. At slow process and 85 C, VBG is 2.7 %
under typical, outside its 2 %.

Mismatch
--------

The run ``signoff sim signoff/pa.toml ref --corner tt --samples 8 -j 3 --out build/sim-ref-fmm``
gives the samples below. Every sample starts, and every loop keeps 45 deg or more except loop 1
in sample 3 (43.6 deg). In that sample the loop copy's operating point needed a transient to
converge, and its loop 2 gain was a quarter of the others'.

======  =========  ==========  =======  ==============  ============  =========
Sample  IDRV (uA)  IBIAS (uA)  VBG (V)  IDET x R (V)    Settle (ns)   PM (deg)
======  =========  ==========  =======  ==============  ============  =========
1       30.87      20.40       0.6063   0.6018          37.4          53.7
2       31.33      20.14       0.6066   0.5663          36.7          49.8
3       33.34      22.68       0.6422   0.6671          37.0          43.6
4       34.12      23.56       0.6303   0.6113          37.5          63.5
5       30.33      20.00       0.6220   0.5960          38.4          57.1
6       29.42      19.28       0.6033   0.5753          39.4          51.0
7       24.69      16.37       0.5526   0.5428          39.1          55.1
8       33.83      22.30       0.6522   0.6609          37.0          62.8
tt      29.98      20.00       0.6057   0.5928          38.1          53.9
======  =========  ==========  =======  ==============  ============  =========

IBIAS spans 16.4 to 23.6 uA and VBG 0.553 to 0.652 V, against 12.8 to 24.6 uA and 0.530 to
0.656 V for the first cut over the same seeds. The
nfet_01v8 sinks and amplifier loads narrow IBIAS, and the wider inputs of the core amplifier help
VBG, but the low-VT PMOS units still set most of the spread. Their threshold mismatch constant in
the kit is 10.9 mV um, against 3.4 mV um for ``nfet_01v8``.

A second circuit was tried during the first cut and is not in ``spice/pa_ref.spice``. It puts a
source resistor of 0.2 V under every PMOS and NMOS unit, gives the core amplifier 40/4 um low-VT
NMOS inputs on A and B, and raises the PNP ratio to 1:24. On the same eight seeds (a deck run
directly in ngspice on the kit's ``tt_mm`` section) it kept VBG within 1.7 % and IDRV within
2.4 % of the mean, but its start-up cycled. Its gate nodes carried about 2 pF, which does not fit
the settling now asked for.

Open items
----------

Settling misses 30 ns at slow (41.0 ns) and is inside 40 ns at tt (38.1 ns) and fast (39.4 ns),
so row ``ref_wake`` stays in ``signoff/pending``. Loop 1 settles within about 30 ns of EN at every
corner. The rest is loop 2 and VBG. The kicks on OUT1Z and OUT2Z scale with VDD, while the gates'
operating point is highest at slow, so loop 2 lands low there and slews. The core also overshoots
after the start-up releases, to 2.0 times its final IDET at tt and 2.5 times at fast, and VBG reaches
0.98 V at tt and 1.15 V at fast (a deck run directly in ngspice with the users' loads), which
misses the goal of 10 % overshoot. A kick that scales with a gate voltage rather than VDD, and a
start-up release that hands over to the amplifier with less excess, are the next steps.

The whole amplifier's wake-up (``make layout``, then ``signoff sim signoff/pa.toml wakeup --corner
tt,slow,fast -j 3 --out build/sim-ref-wake``) is 48.8 ns at tt, 131.7 ns at slow and 30.4 ns at
fast, against 100 ns. The first cut gave 119 and 162 ns at tt and slow. At slow the output stays
more than 60 dB down until 110 ns after EN. Saving pa_ref's nodes in that deck shows VBG near 0 V
until about 75 ns after the sequencer raises EN, for the reason below.

The kicks are taken from EN, which the testbench drives through 50 ohm with 1 ns edges. Inside
the amplifier EN comes from the sequencer and takes about 10 ns to rise at slow, and while ENB is
still high the pull-downs drain most of the kick. Kicking from a buffered copy of EN that rises
after ENB (a deck run directly in ngspice) restored the kick, but the core then overshot and
settled 40 to 60 ns after EN with the users' loads, so the kick sizes have to be tuned again
with it.

IDET times R_REF is 3.1 % under typical at fast, outside its 2 %, while VBG is within 1.2 %. IDET
there is about 5 % below the current in the VBG branch, and the cause has not been found.

The block draws about 350 uA with its outputs at tt and 378 uA at fast, above the 300 uA that
was allowed for.

IBIAS holds within 3 % at slow and fast, and the reason needs care. The narrow
``res_generic_nd`` barely moves at the kit's slow and fast corners, because those corners pair the
high sheet resistance with a wider active CD, and at 0.42 um the two cancel. The testbench prints
that resistor and a 5 um wide one (``ref_rnd_narrow_kohm``, ``ref_rnd_wide_kohm``) at each corner.
If sheet resistance and CD vary independently on silicon, IBIAS can move by the sheet's share
alone, about 9 %, which is outside the 7 % that I_Q needs. No kit resistor other than
``res_xhigh_po`` spreads less than that, so the 7 % is not claimed.

Quiescent current against resistor spread
-----------------------------------------

I_Q is IBIAS times the mirror ratio of ``pa_bias`` (about 1820), and IBIAS is VBG over RA, so I_Q
follows RA's resistance. The kit's corners move a resistor's sheet resistance and, for diffusion,
its width with the transistors' active CD. The table gives the sheet alone as the kit's corner
files set it (``parameters_res_high.spice`` and ``parameters_res_low.spice`` of the combined
models), against typical.

======================  ===========  =============
Resistor                Sheet, high  Sheet, low
======================  ===========  =============
``res_generic_nd``      +10 %        -10 %
``res_high_po``         +13.8 %      -14.8 %
``res_generic_po``      +15.4 %      -12.7 %
``res_xhigh_po``        +15 %        -15 %
``res_generic_pd``      +15.7 %      -15.7 %
======================  ===========  =============

``res_generic_nd`` spreads least, so RA stays n-diffusion. At 0.42 um its width moved by about
9 % as well, which cancelled the sheet at the locked corners (ss with resistors high, ff with
resistors low) and added to it at the passives crossings. Most of RA is now 3 um wide, where the
width moves by 1.5 %.

The crossings show that a share of I_Q can only be moved, not removed. The fast corner and
fast_passives_high differ in nothing but the passives, so I_Q at fast_passives_high is I_Q at fast
divided by a ratio that the resistors alone set, 1.234 in the table below. The quiescent row holds
I_Q at fast to 39.6 mA, so I_Q at fast_passives_high cannot exceed 32.1 mA. On the slope between
this crossing's two runs (9.82 dBm at 29.69 mA before, 10.36 dBm at 31.68 mA now) that is about
10.47 dBm, so 10.5 dBm there is out of reach while the row holds. We chose the other shares to use
that room:

* RAN, the narrow half of RA, keeps some of the width's share. It raises I_Q at ss by about 4 %
  and lowers it at ff by about as much, which lifts slow and slow_hot.
* RB's share of about 17 % of RA's current makes IBIAS rise slightly with temperature, which lifts
  the hot corners (fast, slow_hot, fast_passives_high) against the cold ones.
* RB is ``res_high_po``. A longer ``res_generic_nd`` put several pF of junction capacitance on Y.

These runs give the figures below (``signoff sim signoff/pa.toml p1db --corner C`` for the locked
corners and ``signoff sim signoff/crossings.toml p1db --corner C`` for the crossings, one corner a
run).

==================  ======  ======  ======  ========  =============  =================  ==================
Figure              tt      slow    fast    slow_hot  fast_cold_low  slow_passives_low  fast_passives_high
==================  ======  ======  ======  ========  =============  =================  ==================
I_Q (mA)            35.80   33.65   39.08   33.39     34.36          38.70              31.68
P1dB (dBm)          12.14   12.16   11.88   10.75     11.23          12.68              10.36
Active power (mW)   143.0   123.3   163.8   120.2     118.8          137.6              133.4
==================  ======  ======  ======  ========  =============  =================  ==================

Before this change the same bench read 29.69 mA and 9.82 dBm at fast_passives_high and 41.89 mA at
slow_passives_low ("Recorded runs outside CI"). P1dB now holds 10 dBm at every corner and
crossing, and 10.5 dBm everywhere except fast_passives_high (10.36 dBm). The quiescent row holds
at the locked corners, with 0.5 mA to spare at fast. Active power is judged at tt only.

Kicks from a buffered enable
----------------------------

In the whole amplifier the enable reaches pa_ref from the logic's buffer, which also drives every
other block's enable and kick capacitors, so its edge takes several nanoseconds. The kick
capacitors on EN then lost most of their charge through the power-down pull-downs, which ENB
released only later, and the amplifier woke in 132 ns at slow. The kicks are now driven by a local
inverter pair from ENB (ENK), which rises only after the pull-downs have let go, and the enable
inverters are 0.3 um long for leakage. With that the whole amplifier wakes in 36, 47 and 14 ns at
tt, slow and fast (wakeup bench in ``signoff run signoff/pa.toml``). The block alone settles into
1 % in 55, 63 and 68 ns at tt, slow and fast, and its loops keep 52, 61 and 51 deg
(``signoff sim signoff/pa.toml ref --corner tt,slow,fast --samples 0``), so ref_wake stays open.
