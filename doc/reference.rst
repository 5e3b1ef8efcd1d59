Bias reference (pa_ref)
=======================

Design
------

``pa_ref`` is the IP's one reference. It is a current-mode bandgap on the 1.8 V rail. It gives the
driver and the output stage's bias a current that is flat over temperature. It gives the detector
and the comparator a current that, times a ``res_high_po``, gives a flat voltage. It also gives
those two blocks a bandgap voltage VBG of about 0.6 V. It runs at 20 uA a branch and draws about
390 uA, so that it settles quickly after EN. Its mirrors and amplifiers are sized for matching, since
I_Q copies IBIAS, and it settles into 1 % in about 145 ns, which the whole amplifier's wake-up
allows.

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
draws about a sixth of RA's current towards the falling emitter voltage, which cancels RA's tc1 of
1.4e-3, so I_Q reads 36.20, 35.85 and 35.93 mA at -40, 27 and 85 C (``signoff sim signoff/pa.toml
bias --corner tt --samples 0 --at temp=T`` on 748bc09). The loop's output gate (OUT2) drives the
IDRV sink (three units) and the IBIAS sink (two units), which are 16/4 um like the loop's own
sinks. Why RA is mostly wide with a narrow part is explained in "Quiescent current against
resistor spread" below.

Both amplifiers are 5T stages with nfet_01v8 loads at about the current density of the sinks, so
their mirror node sits near the level of the output and the systematic offset stays small at
every corner. Loop 1's amplifier has 96/2 um low-VT inputs over 16/2 um loads, because its offset,
doubled by the taps, sets most of VBG's spread. Loop 2's has 16/2 um inputs, enough gm to drive
the large sinks on OUT2 and enough area to keep Y's offset to a few millivolts.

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
has 1.6 pF with a 2.3 kohm zero on OUT1, and loop 2 has 0.65 pF with a 7 kohm zero on OUT2. The
kick capacitors (2.0 and 0.65 pF, from ENK) also load these nodes, because ENK is a low impedance.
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
IN, IP (loop 2)     16/2 um                                gm for the 16/4 um sinks on OUT2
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
K2                  ``cap_mim_m3_1`` 18 x 18 um from ENK   lands OUT2 near its operating point at EN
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

``benches/bias.sp`` (bench ``bias``) checks the reference where it is used. It runs the whole IP on
its board in transmit from the operating point, EN high and the RF source idle behind 50 ohm, for
100 ns. It prints I_Q (the output stage's current in the VDD_PA bond), VBG, IDRV, IBIAS, IDET and
the idle power, each averaged over the second 50 ns. The sink currents are read at pa_ref's output
cascodes, since pa_top wires the sinks straight to their users. A run that ends early or whose I_Q
moves by more than 1 % between the two halves prints I_Q as 0. It takes about 9 s, so its rows
run on the eight mismatch samples. Note that a run from the operating point shows no oscillation,
so the loops are judged by the ref bench alone.

Results
-------

The figures are from the schematic. The columns are the runs ``signoff sim signoff/pa.toml ref
--corner tt,slow,fast --samples 0`` on 748bc09.

==================================  =======  =======  =======  ================
Figure                              tt       slow     fast     Goal
==================================  =======  =======  =======  ================
IDRV (uA)                           29.61    29.18    31.21    30
IBIAS (uA)                          19.75    19.50    20.81    20
IDET, ICMP (uA)                     10.21    9.91     11.27    VBG / R_REF
IDET times R_REF (V)                0.6131   0.6527   0.6009
VBG (V)                             0.6003   0.5878   0.6074   within 2 %
Whole block with outputs (uA)       389      371      421      about 300
Power-down (uA)                     0.001    0.000    0.074    0.3 at fast
Settling into 1 % after EN (ns)     143.0    143.3    153.3    30 (ref_wake)
Phase margin, loop 1 (deg)          52.2     62.8     54.4     45
Loop 1 crossover (MHz)              10.2     7.3      9.7
Phase margin, loop 2 (deg)          52.0     66.2     51.0     45
Loop 2 crossover (MHz)              12.8     7.8      14.2
Start-up flag                       1        1        1        1
res_high_po noise over ideal R      1.000    1.000    1.000    1
==================================  =======  =======  =======  ================

IBIAS and IDRV now move with RA's sheet and with temperature on purpose, and they sit 5 % above
typical at fast ("Quiescent current against resistor spread"). The old goal of 5 % around 20 uA is
replaced by the quiescent-current row, which is what these currents feed. The whole amplifier
wakes in 47.8, 77.2 and 60.3 ns at tt, slow and fast (``signoff sim signoff/pa.toml wakeup --corner
C --samples 0`` on 748bc09), against 100 ns. On the same revision, one corner a run, the whole IP
draws 1.37 uA in power-down at fast (pdown), reaches its quiescent current 173.5 ns after the
supplies at slow (startup), and its detector error is 0.52, 0.81 and 1.36 dB at tt, slow and fast
(detector), against 0.25, 1.67 and 0.63 dB with the earlier pa_ref, which the detector's typical
calibration constant was taken with.

Mismatch
--------

The run ``signoff sim signoff/pa.toml ref --corner tt --samples 8`` on 748bc09 gives the samples
below. Every sample starts, and every loop keeps 50.2 deg or more.

======  =========  ==========  =======  ==============  ============  =========
Sample  IDRV (uA)  IBIAS (uA)  VBG (V)  IDET x R (V)    Settle (ns)   PM (deg)
======  =========  ==========  =======  ==============  ============  =========
1       30.85      20.63       0.6154   0.6260          139.8         51.9
2       29.37      19.40       0.5901   0.5951          136.5         51.7
3       27.77      18.41       0.5744   0.5864          146.6         52.4
4       28.68      19.15       0.5981   0.6081          145.2         51.8
5       30.23      20.16       0.6047   0.6199          136.4         51.2
6       31.02      20.84       0.6110   0.6183          145.0         52.3
7       31.46      21.23       0.6184   0.6362          133.8         50.2
8       28.21      18.74       0.5771   0.5740          147.8         51.8
tt      29.61      19.75       0.6003   0.6131          143.0         52.0
======  =========  ==========  =======  ==============  ============  =========

VBG stays within -4.3 and +3.0 % of typical, IDRV within -6.2 and +6.3 %, IBIAS within -6.8 and
+7.5 %, and IDET times R_REF within -6.4 and +3.8 %. The first cut spanned 16.4 to 23.6 uA for
IBIAS and 0.553 to 0.652 V for VBG over the same seeds. IDRV, IBIAS and IDET still miss the 6 %
goal in one or two samples, for two reasons:

* The core amplifier's offset. V_A - V_B spans -3.9 to +4.5 mV over the samples, and VBG follows
  it by roughly 0.6 to 1 % a millivolt, with the mirrors' own mismatch on top. IDET and both loop
  2 outputs follow VBG.
* RB's share. IBIAS is Y / RA less (V_E3 - Y) / RB, and V_E3 - Y is only about 0.1 V, so an
  error in Y moves IBIAS about 2.4 times as much. RB's share was raised to 17 % for the
  crossings. With an 11 % share and the earlier loop 2 amplifier, IBIAS spread by -5.2 and +5.9 %
  over the same seeds.

The whole IP on the bias bench (``signoff sim signoff/pa.toml bias --corner tt --samples 8`` on
748bc09) draws its own seeds for the same devices. Its rows give I_Q 33.11 to 37.76 mA (row 32.4 to
39.6), VBG 0.5750 to 0.6189 V (0.5647 to 0.6368), IDRV 27.68 to 31.29 uA (27.72 to 31.25) and IDET
9.597 to 10.647 uA (9.643 to 10.874). The IDRV and IDET rows are missed by 0.04 uA at each end and
by 0.05 uA.

======  =========  =======  =========  ==========  =========  ===========
Sample  I_Q (mA)   VBG (V)  IDRV (uA)  IBIAS (uA)  IDET (uA)  Idle (mW)
======  =========  =======  =========  ==========  =========  ===========
1       37.76      0.6160   30.68      20.54       10.46      146.0
2       35.23      0.5905   29.26      19.33       9.96       134.2
3       33.11      0.5750   27.68      18.36       9.79       128.5
4       33.25      0.5986   28.57      19.08       10.17      129.5
5       37.45      0.6051   30.11      20.07       10.37      143.2
6       36.78      0.6116   30.87      20.76       10.34      142.4
7       35.53      0.6189   31.29      21.14       10.65      138.0
8       34.20      0.5776   28.12      18.68       9.60       132.0
tt      35.84      0.6008   29.48      19.67       10.26      138.0
======  =========  =======  =========  ==========  =========  ===========

I_Q spreads more than IBIAS because pa_bias copies IBIAS into M1A (1/100 of M1) through a 1:20
PMOS mirror, and both the reference diode and M1A add their own mismatch. The reference diode is
now 4/1 um with copies at L = 1 um, against 4/0.5 um before.

Open items
----------

Settling misses 30 ns (row ``ref_wake``) by far, 143 to 153 ns at the three corners. This is the
fourth recorded attempt. The three before it were a 5 uA core (settling 163, 226 and 106 ns at tt,
slow and fast), the same with a stronger start-up, and the 20 uA core with small PNPs and kicks
from a buffered enable (55.3, 64.0 and 67.8 ns). The fourth kept that core and sized its devices
for matching, with the compensation sized again for the slower gate nodes (1.6 and 0.65 pF). It
settles in 143.0, 143.3 and 153.3 ns. The larger units and inputs slow the gate node PG1 and the
taps, and with the loops crossing over near 20 MHz the margins fell below 15 deg, so both loops now
cross over near 10 MHz, and settling into 1 % takes about 14 of their time constants. The row stays unmet. The whole amplifier's wake-up (100 ns) still holds, because the
bias needs pa_ref within a few percent, not within 1 %.

The block now draws about 390 uA with its outputs at tt and 421 uA at fast, above the 300 uA that
was allowed for. That is 40 uA more than before at tt, of which the second diode unit and its
sinks take 20 uA.

Quiescent current against resistor spread
-----------------------------------------

I_Q is IBIAS times the mirror ratio of ``pa_bias`` (about 1820), and IBIAS is VBG over RA, so I_Q
follows RA's resistance. The kit's corners move a resistor's sheet resistance and, for diffusion,
its width with the transistors' active CD. The table gives the sheet alone, as the kit's combined
models set it for resistors high and low, against typical.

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
this crossing's two runs (9.82 dBm at 29.69 mA before, 10.37 dBm at 31.71 mA now) that is about
10.47 dBm, so 10.5 dBm there is out of reach while the row holds. We chose the other shares to use
that room:

* RAN, the narrow half of RA, keeps some of the width's share. It raises I_Q at ss by about 4 %
  and lowers it at ff by about as much, which lifts slow and slow_hot.
* RB's share of about 17 % of RA's current keeps I_Q flat over temperature. With an 11 % share it
  fell by 8 % from -40 to 85 C at tt, which lowered the hot corners (slow_hot, fast_passives_high)
  more than the quiescent row needed at fast.
* RB is ``res_high_po``. A longer ``res_generic_nd`` put several pF of junction capacitance on Y.

These runs give the figures below (``signoff sim signoff/pa.toml p1db --corner C --samples 0`` for
the locked corners and ``signoff sim signoff/crossings.toml p1db --corner C --samples 0`` for the
crossings, one corner a run, on 748bc09).

==================  ======  ======  ======  ========  =============  =================  ==================
Figure              tt      slow    fast    slow_hot  fast_cold_low  slow_passives_low  fast_passives_high
==================  ======  ======  ======  ========  =============  =================  ==================
I_Q (mA)            35.85   33.72   39.12   33.46     34.43          38.77              31.71
P1dB (dBm)          12.15   12.18   11.89   10.76     11.25          12.69              10.37
Active power (mW)   143.2   123.5   163.9   120.4     119.0          137.9              133.5
==================  ======  ======  ======  ========  =============  =================  ==================

Before this change the same bench read 29.69 mA and 9.82 dBm at fast_passives_high and 41.89 mA at
slow_passives_low ("Recorded runs outside CI"). P1dB now holds 10 dBm at every corner and
crossing, and 10.5 dBm everywhere except fast_passives_high (10.37 dBm). The quiescent row holds
at the locked corners, with 0.48 mA to spare at fast. Active power is judged at tt only.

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
These figures are from before the devices were sized for matching, and "Results" gives the
present ones.
