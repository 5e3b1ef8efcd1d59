Bias reference (pa_ref)
=======================

Design
------

``pa_ref`` is the IP's one reference. It is a current-mode bandgap on the 1.8 V rail. It gives the
driver and the output stage's bias a current that is flat over temperature. It gives the detector
and the comparator a current that, times a ``res_high_po``, gives a flat voltage. It also gives
those two blocks a bandgap voltage VBG of about 0.6 V.

The core has two branches, fed by matched PMOS copies of one 5 uA unit. Branch A is one vertical
PNP (``pnp_05v5_W3p40L3p40``) with a 245 kohm divider across it. Branch B is eight of the same
PNPs behind R0 (24.5 kohm), also with a 245 kohm divider. The amplifier forces the two divider taps
to be equal, so V_A = V_B, and each branch then carries

    I = V_EB / R1 + V_T ln 8 / R0

which is about 5 uA. R1/R0 = 10 makes I times any ``res_high_po`` flat over temperature. The taps
sit at 0.6 of V_EB (0.49 V at slow, 0.36 V at fast). A self-biased loop on V_EB itself needs
1.89 V at slow, while on the taps the low-VT PMOS input pair still leaves its tail in saturation at
1.62 V. The amplifier drives an NMOS that sinks the unit current out of the PMOS diode. The same
gate (OUT1) drives the IDET and ICMP sinks, two units each.

VBG is two units into R3, a 60 kohm ``res_high_po`` of the same geometry as the users' R_REF, so
IDET times R_REF equals the voltage on R3. A source follower copies that node to the VBG pin. Its
replica (VR) sits between the PMOS copies and R3 at the follower's current density, with both
sources at VBG. The follower therefore costs only a few millivolts, and it drives the users'
0.5 pF of gates from a low impedance.

IDRV and IBIAS must not follow the 14 % corner spread of ``res_high_po``. A second loop forces VBG
onto node Y, which carries an n-diffusion resistor RA (``res_generic_nd``) to VSS and RB to the
emitter of a spare PNP. RA sets the current. Its tc1 of 1.4e-3 would take 17 % off the current
between -40 and 85 C, and RB draws current towards the falling emitter voltage to cancel that. The
loop's output gate (OUT2) drives the IDRV sink (six units) and the IBIAS sink (four units).

Every sink and every PMOS copy that sets an output is cascoded. The cascode biases come from two
resistor-fed diodes, which are up as soon as EN rises and do not wait for the core. With EN low
every PMOS gate is pulled to VDD, every NMOS gate and VBG to VSS, and the cascode biases are cut.

Start-up
--------

Below the PNPs' turn-on both core branches are plain resistors, and the amplifier sees nothing but
its own offset. A start-up that only leaves the zero-current state is therefore not enough. Ours
stays engaged until Q1 itself carries current. A spare PNP (QS) is fed with 1/8 of a unit, and a
current comparator (CA against CS through a PMOS mirror) releases the injector only when V_EB of Q1
exceeds that of QS. Until then the injector, a small low-VT PMOS, pulls OUT1 up. S is held high
while EN is low, so the injector acts from the start of EN. A long PMOS keeps S high at zero
current, so the start-up engages again if the core ever collapses.

Loops
-----

Both loops are broken inside ``pa_ref_body`` at the amplifier outputs. ``pa_ref`` ties OUT1 to
OUT1G and OUT2 to OUT2G, and the ref testbench puts a Tian probe in each on a second copy. Loop 1
has 0.5 pF with a 20 kohm zero on OUT1, and loop 2 has 1.2 pF with a 15 kohm zero on OUT2.

Unusual sizes
-------------

==================  =====================================  ===============================================
Device              Size                                   Reason
==================  =====================================  ===============================================
every PMOS          ``pfet_01v8_lvt``                      a ``pfet_01v8`` needs 1.37 V of V_SG at 5 uA at slow
R1A, R2A            ``res_high_po`` 1.41 x 424 um          98 kohm above each tap
R1B, R2B            ``res_high_po`` 1.41 x 636 um          147 kohm below each tap
RA                  ``res_generic_nd`` 0.42 x 405 um       least spread of the kit's resistors; narrow to keep its junction capacitance off Y
RB                  ``res_high_po`` 0.35 x 228 um          carries a tenth of the current, so its type hardly matters, and poly keeps Y fast
VR, VF              ``nfet_01v8_lvt`` 20/1 um              keep P (VBG plus V_GS) low enough for the cascoded copy at 1.62 V
S0                  ``pfet_01v8`` 0.42/20 um, gate at VSS  about 0.1 uA into S; a gate on ENB kicked S below ground at EN's rise
==================  =====================================  ===============================================

Ports
-----

=====  ============  ==========  =================================================
Port   Kind          At tt       Use
=====  ============  ==========  =================================================
EN     input         1.8 V       high is on
IDRV   current sink  28.9 uA     flat over temperature; pin from 0.4 V to VDD - 0.4 V
IBIAS  current sink  19.3 uA     as IDRV
IDET   current sink  10.0 uA     VBG / R_REF, R_REF a 60 kohm ``res_high_po``
ICMP   current sink  10.0 uA     as IDET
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

The figures are from the schematic, with IDRV at six units. The columns are the runs ``signoff sim
signoff/pa.toml ref --corner tt --samples 8 -j 2 --out build/sim-ref-mm`` (its typical run),
``signoff sim signoff/pa.toml ref --corner slow --samples 0 --out build/sim-ref-base`` and the same
at fast (``--out build/sim-ref-fast2``). The temperature runs and the crossings below were made
when IDRV had four units.

==================================  =======  =======  =======  ================
Figure                              tt       slow     fast     Goal
==================================  =======  =======  =======  ================
IDRV (uA)                           28.91    28.90    28.61    30, within 5 %
IBIAS (uA)                          19.27    19.28    19.08    20, within 5 %
IDET, ICMP (uA)                     9.99     9.09     11.06    VBG / R_REF
IDET times R_REF (V)                0.5998   0.5991   0.5896   within 2 %
VBG (V)                             0.6061   0.5944   0.6107   within 2 %
Whole block with outputs (uA)       132.3    127.6    140.3    about 150
Power-down (uA)                     0.002    0.002    0.111    0.3 at fast
Settling into 1 % after EN (ns)     162.7    226.5    106.1    30 at slow
Phase margin, loop 1 (deg)          66.3     62.9     67.6     45
Phase margin, loop 2 (deg)          56.1     49.1     54.4     45
Start-up flag                       1        1        1        1
res_high_po noise over ideal R      1.000    1.000    1.000    1
==================================  =======  =======  =======  ================

Over temperature at tt (``signoff sim signoff/pa.toml ref --corner tt --at temp=-40,85``), VBG is
0.6032, 0.6061 and 0.6061 V at -40, 27 and 85 C. IDET times R_REF is 0.5983, 0.5998 and 0.5959 V,
and IDRV is 19.21, 19.27 and 19.30 uA. Loop 2's margin falls to 46.7 deg at -40 C.

The crossings are recorded once, outside CI:

===========================================  ===========  ===========  =======  ===========  ==========
Run                                          IDRV (uA)    IDET x R     VBG      Settle (ns)  Least PM
===========================================  ===========  ===========  =======  ===========  ==========
``--corner slow --at temp=85``               19.13        0.5987 V     0.5973   224.1        66.3 deg
``--corner fast --at vdd=1.62 --at temp=-40``  18.16      0.5971 V     0.5939   117.4        46.2 deg
===========================================  ===========  ===========  =======  ===========  ==========

Both crossings start and end at their operating point. At fast process, 1.62 V and -40 C, IDRV is
5.8 % under typical, and loop 2 has only 1.2 deg to spare.

Mismatch
--------

The run ``signoff sim signoff/pa.toml ref --corner tt --samples 8 -j 2 --out build/sim-ref-mm`` on
this circuit, with IDRV at six units, gives the samples below. Every sample starts and every loop
keeps 46.6 deg or more, but none of the accuracy goals is met. IDRV and IBIAS need 5 %, VBG and
IDET times R_REF need 2 %.

======  =========  ==========  =======  ==============  ============  =========
Sample  IDRV (uA)  IBIAS (uA)  VBG (V)  IDET x R (V)    Settle (ns)   PM (deg)
======  =========  ==========  =======  ==============  ============  =========
1       36.34      24.64       0.6559   0.5818          159.3         46.7
2       34.15      22.65       0.6304   0.6490          166.3         59.6
3       20.07      12.78       0.5297   0.5285          175.7         72.9
4       36.08      24.19       0.6415   0.6514          167.7         49.7
5       28.12      18.99       0.6001   0.5368          166.1         52.5
6       29.84      19.96       0.6216   0.6112          165.7         56.8
7       30.56      20.59       0.6434   0.6064          151.2         55.7
8       29.07      19.33       0.5753   0.6398          166.8         56.4
tt      28.91      19.28       0.6061   0.5998          162.7         56.1
======  =========  ==========  =======  ==============  ============  =========

The low-VT PMOS is the cause. Its threshold mismatch constant in the kit is 10.9 mV um, against
3.4 mV um for ``nfet_01v8``. A 4/1 um unit near weak inversion therefore has about 5 mV of
threshold spread and 10 % of current spread, and the amplifier's 16/1 um inputs add about 4 mV of
offset, which the core turns into about 6 % of current. Note that IDRV is 28.9 uA at tt, 3.6 %
under its 30 uA, because each sink unit gives 4.8 uA.

A second circuit was tried on the way and is not in ``spice/pa_ref.spice``. It puts a source
resistor of 0.2 V under every PMOS and NMOS unit (``res_high_po``, 40 kohm), uses ``nfet_01v8``
for the sinks, drives the PMOS unit gates straight from the core amplifier, gives that amplifier
40/4 um low-VT NMOS inputs on A and B (no taps), and raises the PNP ratio to 1:24. We checked its
operating point over the same eight seeds with a deck run directly in ngspice on the kit's
``tt_mm`` section. The same deck reproduces the spread of the circuit above exactly (VBG 0.5297 to
0.6559 V). The second circuit keeps VBG within 0.6059 to 0.6163 V (1.7 % wide), IDET times R_REF
within 0.5996 to 0.6149 V (2.5 % wide), and IDRV and IBIAS within 2.4 % and 2.6 % of their mean.
That meets the mismatch goals. Its IDRV was 50 uA rather than 30, because the NMOS unit in the
current loop ran with too little drain voltage, and this was not yet corrected. The circuit did
not start cleanly, though. The injector pulled the unit gates to ground, the 24-PNP branch charged
slowly, and the amplifier then slewed the unit gates (about 2 pF with the kick capacitor) back at about 7 mV/ns, so the core
collapsed and started again every 120 ns. A kick capacitor from ENB overshot to 0.43 V against an
operating point of 0.76 V. Settling it needs more amplifier tail current, a kick sized against
the gate capacitance over the corners, and an injector whose current is limited.

Open items
----------

Settling misses 30 ns by a factor of five to seven (162.7 ns at tt, 226.5 ns at slow). The
start-up takes 20 to 45 ns to bring Q1 into conduction, and it then overshoots, with VBG near 1 V.
The follower's 5 uA sink discharges the 0.5 pF slowly, and loop 2 slews its 1.2 pF on a 5 uA tail.
Row ``ref_wake`` is in ``signoff/pending``.

The accuracy under mismatch is the table above. The degenerated units of the second circuit are
the way forward, and the start-up has to be designed with them.

IBIAS holds within 1 % at slow and fast, and the reason needs care. The narrow
``res_generic_nd`` barely moves at the kit's slow and fast corners, because those corners pair the
high sheet resistance with a wider active CD, and at 0.42 um the two cancel. The testbench prints
that resistor and a 5 um wide one (``ref_rnd_narrow_kohm``, ``ref_rnd_wide_kohm``) at each corner.
If sheet resistance and CD vary independently on silicon, IBIAS can move by the sheet's share
alone, about 9 %, which is outside the 7 % that I_Q needs. No kit resistor other than
``res_xhigh_po`` spreads less than that, so the 7 % is not claimed.

With IDRV at 30 uA the block draws about 132 uA with its outputs at tt.
