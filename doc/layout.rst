Layout of the output stage
==========================

pa_out is drawn by ``layout/pa_out.tcl``, a Magic script that calls the kit's device generators
(the ``sky130::..._draw`` procedures of the PDK's ``sky130A.tcl``) and paints the wiring between
them. ``make layout`` runs it and writes ``build/gds/pa_out.gds``, which is never committed. Every
size is a variable at the top of the script and matches ``spice/pa_out.spice``, so a change of
finger count, M2 width or resistor value is made in both files. The finger pitch of each device is
measured from the generator itself, so a change of length also redraws correctly.

.. image:: layout_pa_out.png

The picture is made by ``make picture`` (``layout/plot.py``).

Floorplan
---------

The ten slices sit in one row, about 213 um long. In each slice M1 (ten fingers of 5 um) is placed
beside M2 (twelve fingers of 10 um), each in its own substrate guard ring from the generator. X
picks up M1's drains and M2's sources with a plate over M1, a riser beside M2 and a band across
the top of M2, each drawn on m2 and m3 with via2 between them. G and CAS leave the gate bars of
each device through a vertical m1 riser to a bus above the row (G on m2, CAS on m3).

M1's sources go down on an m2 plate to the VSS_PA strap under the row, and the bottom sides of
both guard rings are tied into it. M2's drains go up through m2, m3 and m4 to an 8 um m5 bus
along the row, which is D. At the right end the D bus covers C_X, whose bottom plate goes down to
its series resistor. The resistor's lower end is the VDD_PA port, clear of the strap. The CAS
bypass MIM (45 by 23 um, about 2 pF) lies above the first two slices. Its top plate comes down on
m4 to the damping resistor above the first slice, which joins the CAS bus, and its bottom plate
comes down to the strap's left end through an m3 column beside the first slice.

M2's drains and sources are picked up in a 2 um band at the far ends of the fingers rather than
by plates over the whole device. With full plates the D plate lay over X's strips and the X plate
over D's, which put 19 fF between D and X in every slice. The bands brought it to 14 fF, and
most of what is left is the coupling between neighbouring strips, now 17 fF with the wider
strips (first slice, extracted on 112ca6f). That
coupling matters, because while M1 is off X rises with D through it. The script widens the m1 of
every finger strip to carry its current (see below), but M2's strips stay at the generator's
0.26 um under the other net's band, and at 0.42 um elsewhere ("Design failures", wider M2 strips).

Every port is labelled on metal in the top cell.

======  =======  ===========================================================
Port    Layer    Where
======  =======  ===========================================================
G       met2     left end of the G bus
CAS     met3     right end of the CAS bus
D       met5     D bus over C_X, where the pad connection is made
VDD_PA  met3     lower end of C_X's series resistor, right of the strap
VSS_PA  met5     three pickups on the strap, at both ends and the middle
======  =======  ===========================================================

VSS_PA strap
------------

The strap is 221 um long and 16 um wide on m1 to m4, with m5 12.9 um wide, kept 1.6 um off the
D bus. Where M1's sources land (the top 5 um) it is stacked from m1 to m3 over its whole length
over a substrate tap. Under every M1 and at each pickup a stripe of vias joins all five metals. A
stack over the whole plate would have added tens of thousands of cuts.

From the sheet resistances of the kit's technology LEF (0.125 ohm per square for m1 and m2,
0.047 for m3 and m4, 0.0285 for m5) the strap measures 0.159 ohm end to end. It was 1.37 ohm as
m1 to m3 of 5 um over 255 um with one port at its left end. Each slice's source is at most 0.2 mV
above the pickups at 39.6 mA, by a one-off calculation on a line of sections with the slices'
currents at their M1s and the three pickups held at ground. The same calculation puts the far
slices of the old strap 26 mV high at 36 mA.

pa_bias is not drawn. Its replicas M1A and M1B must take their sources from the middle pickup of
the strap, on a wire of their own that carries only their current, so that they sit where the
stage's sources sit. On VSS they would differ from the stage by the drop in the VSS_PA and VSS
down-bonds.

Currents and ratings
--------------------

Every strap and via array carries its DC current at half its rating or less. The ratings are the
DC averages of the kit's technology LEF at 90 C (``sky130_fd_sc_hd__nom.tlef``): 2.8 mA/um for m1
and m2, 6.8 for m3 and m4, 10.17 for m5, and 0.36, 0.29, 0.48, 0.48 and 2.49 mA a cut for mcon
and via1 to via4. The currents are at the top of the quiescent-current row, 39.6 mA, or 3.96 mA
a slice. The cut counts were read from the GDS that ``make layout`` writes, in the first slice.

A finger strip collects its current along the finger, and its vias sit in the band at one end
(or in one half of M1's finger), so the m1 carries the current of the rest of the finger, 57 % of
it in M1 and 80 % in M2. The generator's 0.26 um strip would carry 62 % of its rating in M1 and
73 % in M2, so the script widens it to 0.33 um in M1 and 0.42 um in M2.

=====================================  ======================================  ==========  ===========  =====
Strap or via array                     Drawn                                   DC (mA)     Rating (mA)  Share
=====================================  ======================================  ==========  ===========  =====
D bus, at the pad                      met5, 8 um                              39.6        81.4         49 %
VSS_PA strap                           met1 to met4 16 um, met5 12.9 um        39.6        438.8        9 %
D band, each slice                     met2 and met3 2 um, met4 4.65 um        3.96        50.8         8 %
X plate over M1                        met2 and met3, 2.15 um                  3.96        20.6         19 %
X riser                                met2 and met3, 1.4 um                   3.96        13.4         30 %
X band across M2                       met2 and met3, 2 um                     3.96        19.2         21 %
M1 source plate                        met2, 5.2 um                            3.96        14.6         27 %
M1 finger strip                        met1, 0.33 um                           0.45        0.92         49 %
M2 finger strip                        met1, 0.42 um                           0.53        1.18         45 %
M1 finger strip, contacts              14 mcon                                 0.79        5.04         16 %
M2 finger strip, contacts              28 mcon                                 0.66        10.1         7 %
M1 finger strip to m2                  6 via1                                  0.79        1.74         45 %
M2 finger strip to m2                  5 via1                                  0.66        1.45         46 %
X plate, m2 to m3                      64 via2                                 3.96        30.7         13 %
X riser and band, m2 to m3             122 via2                                3.96        58.6         7 %
D band, m2 to m4                       96 via2, 96 via3                        3.96        46.1         9 %
D band to the D bus                    12 via4                                 3.96        29.9         13 %
Strap under each M1, m1 to m3          247 via1, 150 via2                      3.96        71.6         6 %
Strap stripe under each M1             469 via1, 295 via2, 273 via3, 7 via4    3.96        17.4         23 %
Strap pickup                           896 via1, 557 via2, 585 via3, 21 via4   19.8        52.3         38 %
=====================================  ======================================  ==========  ===========  =====

A finger strip's current is the two fingers that share it (0.79 mA in M1, 0.66 mA in M2), and in
its m1 the share of the finger beyond the vias. Each pickup is sized for half the stage's current,
since the three share it only as evenly as their bonds allow. G, CAS, C_X and the bypass carry no
DC current.

Sign-off
--------

``signoff run signoff/pa_out.toml`` ends SIGNOFF PASS. The KLayout deck (``sky130A_mr.drc``, one
thread) and Magic's full rules both find zero errors, and netgen matches the extracted layout to
the schematic. The cell is 14295 um2 (231 by 62 um), and Magic extracts 825 fF of wiring
capacitance (``pa_out.wiring_fF``), with parasitics "c". It was 10213 um2 and 730 fF before the
strap grew to 16 um.

The configuration has one row of its own, on the drain current with the gate held at 0.96 V,
the bias that gives about 36 mA on the schematic at typical. The fast corner draws the most
there, and the row holds it under 60 mA.

==========  ==============
Corner      Extracted (mA)
==========  ==============
tt          35.76
slow        24.49
fast        47.09
==========  ==============

The figures are from ``signoff run signoff/pa_out.toml -j 2`` on 112ca6f. The limit is 60 mA.

Drain capacitance
-----------------

The same bench biases the stage at 36 mA at each corner and reads the capacitance at D at
1.7 GHz, with C_X included. C_X is a 6 um square damper with 100 ohm, returned to VDD_PA, which
the bench holds at a quiet supply of its own.

==========  ==============
Corner      Extracted (pF)
==========  ==============
tt          0.929
slow        0.953
fast        0.887
==========  ==============

The figures are from ``signoff run signoff/pa_out.toml -j 2`` on 112ca6f. They are 50 to 55 fF
over those of the previous drawing (0.877, 0.903 and 0.832 pF), mostly between D and VSS_PA
(97 fF of wiring against 50 fF), from the wider D bus and strap and the wider strips. The
drain then carries about 1.18 pF against the 1.13 pF that the match is sized for ("Output
match"). The ac bench on 112ca6f reads a least gain of 20.91, 21.66 and 18.88 dB and a ripple
of 1.67, 1.74 and 1.34 dB at tt, slow and fast (21.14, 21.81 and 19.36 dB and 1.70, 1.76 and
1.42 dB before), and S11 of -10.44, -9.97 and -10.88 dB, so the match was left as it is.

Drain stress
------------

The drain idles about 0.4 V under VDD_PA and swings past 5.7 V into a mismatched antenna. C_X
used to run from D to VSS_PA, so it saw the drain's whole peak, past the 5.0 V to which the
kit's MIM model is valid (SKY130 device documentation, MiM capacitor, operating voltages). It now
returns to VDD_PA, and sees only the drain's swing about the supply. At RF the decaps hold VDD_PA
to VSS_PA, so its damping is the same.

M1's drain is held by the cascode. While the drain swings high M1 is off, and X rises until M2
stops conducting, to about CAS less M2's threshold. M2's C_gd drags CAS up with the drain, by
about 0.56 V at fast in the worst phase with the 2 pF bypass, and X reached 1.95 V. A 14 pF
bypass held X to 1.69 V but left the cascode's gain up to 5.6 GHz, where mu fell to 0.91
("Design failures"). The bypass stays at 2 pF, and CAS is set lower instead. The cascode replica
M2B in pa_bias runs at about half of M2's current density, which puts CAS and the idle X lower
than a matched replica. P1dB and I_Q fall with it (see below).

The ruggedness bench (``benches/rugged.sp``, bench ``rugged``) drives 0 dBm available at 1.7 GHz
into the board network of ``benches/board.spice``, with the 50 ohm antenna replaced by a load of
reflection 0.5 (VSWR 3:1). The load is R, L and C in series, set for each of eight phases 45
degrees apart, and one ngspice run steps through the phases with ``alter``, 14 ns each. It prints
the largest D, the highest X of every slice, M2's largest V_DS, V_GS and V_GD, and the largest
voltage across C_X, the CAS bypass, the VDD_PA decaps and the detector tap.

===========================  =========  ======  ======  ======
Figure                       Limit      tt      slow    fast
===========================  =========  ======  ======  ======
D, highest (V)                          5.71    5.49    5.86
X, highest (V)               1.8        1.72    1.65    1.76
M2 V_DS, largest (V)         10.5       4.31    4.01    4.38
M2 V_GS, largest (V)         5.5        1.72    1.78    1.60
M2 V_GD, largest (V)                    3.12    2.73    3.30
C_X (V)                                 2.77    2.66    2.70
CAS bypass (V)                          2.69    2.75    2.62
VDD_PA decaps (V)                       3.36    3.05    3.65
Detector tap (V)                        3.03    2.64    3.36
Any MIM, largest (V)         5.0        3.36    3.05    3.65
===========================  =========  ======  ======  ======

The figures are from ``signoff sim signoff/pa.toml rugged --corner C`` on 435b589 (``make
datasheet``). The rows (``rugged_vx``, ``rugged_mim``, ``rugged_m2_vds``, ``rugged_m2_vgs``) are
judged at fast only, where every figure but M2's V_GS is highest. With 20 ns a phase in place of
14 ns the deck gave the same figures at fast within 2 mV (8cbba4d), because every largest value
falls in the first cycles after the ramp. The deck prints nothing unless every phase ran to its
end, and it drops each phase's plot before the next, so a failed phase can't leave stale vectors.

The VDD_PA decaps have the largest MIM voltage, and the detector tap, whose upper MIM runs from D
to the detector's gate, the next. On the previous drawing the same deck at fast read D 6.04 V, X 1.949 V and C_X 6.04 V
(C_X from D to VSS_PA, on caed314).

The p1db bench prints the largest MIM voltage in its last step, 0 dBm available into 50 ohm
(``p1db.mim_max_v``, row ``p1db_mim``).

Whole amplifier
---------------

``signoff/pa.toml`` gives pa_out and pa_det_core their layouts, so the benches of the whole
amplifier simulate the extracted cells.

=====================================  ======  ======  ======
Figure                                 tt      slow    fast
=====================================  ======  ======  ======
P1dB at 1.7 GHz (dBm)                  11.98   12.26   11.50
Quiescent current (mA)                 37.31   35.85   38.55
Largest MIM voltage, p1db (V)          3.33    3.03    3.63
X, least at P1dB (V)                   0.35    0.38    0.33
Wake-up (ns)                           52.9    81.4    56.2
=====================================  ======  ======  ======

The figures are from ``signoff sim signoff/pa.toml p1db --corner C`` and ``signoff sim
signoff/pa.toml wakeup --corner C`` on 435b589 (``make datasheet``). The supply-order bench reads
X at 1.31 V at most, at fast, and the stability bench mu of 1.0007 to 1.0008, least near 18 GHz
(signoff run of ``signoff/pa.toml`` on the same revision). The largest MIM voltage at P1dB is the
VDD_PA decap's. At the current peak X falls to the figure in the table and M1 leaves saturation,
so P1dB follows CAS. The gate replica in pa_bias runs at about 435 uA against its 360 uA share of
M1's 36 mA, because the single-finger M1A runs about 10 % above its share and M1's drain sits
about 0.14 V below the replica's. The CAS mirror has 1 um gates, so CAS moves by less than 20 mV
across VDD_PA's range at tt, which holds P1dB at the hot end with both supplies low ("Recorded
runs outside CI").

The top bench on 639289f reads ``function_ok`` 1 at tt in the nominal run and in all eight
mismatch samples (``signoff sim signoff/pa.toml top --corner tt --samples 8 -j 2``, 3839 s of
CPU for the nine runs), with 6.04 to 6.81 dBm at the antenna at the test drive (6.59 dBm on
58a7ec6). At fast the nominal run reads 1, with 4.19 dBm at the test drive against 4.73 dBm
before and the window's low edge at 3.40 dBm (``--corner fast`` on ed53676, whose circuit is
the same). Mismatch samples at fast are no row, but of seven that were run, samples 2, 3 and 4
missed HIGH at the strong drive (``dc_test_fails`` 1). The same samples were not run on an
earlier revision, so whether the lower gain at fast causes this is open.

Planted fault
-------------

``tests/faults/m2_last_strip.patch`` makes the loop over M2's strips stop one short, so the last
strip of every M2 gets no via and the source of its last finger is left open. The faults group
of ``signoff run signoff/pa_out.toml`` rebuilds the layout with it (``make layout``) and LVS
fails, as it must.

Layout of the detector core
===========================

pa_det_core is the matched part of the detector: the tap on D and its dummy, the detector and
replica with their diode loads and filters, and the four window copies with theirs. The bias loop,
mirrors, kick and power-down devices of pa_det stay schematic around it. ``layout/pa_det_core.tcl``
draws it from the kit's generators the same way as pa_out and writes
``build/gds/pa_det_core.gds`` (``make layout``, never committed). Every size is a variable at the
top of the script and matches ``spice/pa_det_core.spice``.

.. image:: layout_pa_det_core.png

The picture is made by ``make picture`` (``layout/plot.py``).

==========================  ===============================  ==========================
Schematic                   Script variable                  Drawn as
==========================  ===============================  ==========================
XMd, XMr (16/2, nf 8)       ``det_w det_l det_nf``           8 unit fingers each
XMlp, XMlm, XMhp, XMhm      ``win_w win_l win_nf``           4 unit fingers each
XMld, XMlr, XMll, XMlh      ``load_w load_l load_nf``        8 unit fingers each
XCs1, XCs2, XCsr1, XCsr2    ``tap_w tap_l``                  MIM
XCx, XCy, XCxl, XCxh        ``avg_w avg_l``                  MIM
XCfd, XCfr, XCfl, XCfh      ``filter_w filter_l``            MIM
XRg, XRgr                   ``res_w rg_l``                   res_high_po_0p35
XRtap, XRtapr               ``res_w rt_l``                   res_high_po_0p35
XRfd, XRfr, XRfl, XRfh      ``res_w rf_l``                   res_high_po_0p35
==========================  ===============================  ==========================

Every NMOS is built from one generator cell, a single 2/2 um finger, and the script stops with an
error if the three groups stop sharing that finger size.

Floorplan and matching
----------------------

The detector, the replica and the four window copies share one row of 36 fingers on a 2.85 um
pitch, each finger on its own diffusion. The script builds half of the active sequence and
appends its mirror image, so every device has its centroid at the middle of the row:

    D D | md mr lp hp mr md hm lm md mr lm hm mr md hp lp | (the same, mirrored) | D D

Detector and replica alternate on every other place and the window copies fill the places
between them, so the detector and each window pair see the same gradients. Two dummies stand at
each end, with gate, source and drain on VSS, so LVS drops them. The script checks the finger
count of every device in the row. The gates leave upwards to six m2 buses (G, GR, LP, HP, HM,
LM), the sources go down to the VSS strap on m2, and the drains run on m1 under the strap to the
four drain buses X, Y, XL and XH.

The diode loads sit under the drain buses in one deep n-well. Nwell walls cut it into four
isolated p-wells, one for each load, and each p-well has a p-tap strip that is tied to the load's
source, so the body follows the source as in the schematic. Each well holds its load's eight fingers
between two dummies tied to the well, and the four wells are identical. The deep n-well's ring is
tied to VH, where the load drains cross it on their way down to the VH bus. The load fingers sit
half a pitch off the matched row, so their source risers pass between the row's drain risers.

The taps are on the left, with their MIMs in a row above the gate buses: the dummy tap (XCsr2,
XCsr1) and then the tap (XCs1, XCs2), all four the same size and orientation. The middle node of
each tap, TAP and TAPR, has a short m2 bus of its own under the MIMs, and each tap's resistor
lies above its pair and reaches both top plates on m4. The two bias resistors lie under the G and
GR buses with their B ends joined. The averaging caps, filter resistors and filter caps are on
the right in one column per drain bus, over an m2 VSS plane that takes their bottom plates. VSS
taps the substrate only at the row's end ties and a strip under the row, which is picked up where
the VSS risers cross it.

Ports
-----

======  =======  ===============================================
Port    Layer    Where
======  =======  ===============================================
D       met4     top plate of XCs1
B       met1     the joined ends of XRg and XRgr
VH      met2     left end of the VH bus
HP      met2     right end of its gate bus
LP      met2     right end of its gate bus
LM      met2     right end of its gate bus
HM      met2     right end of its gate bus
VDET    met4     top plate of XCfd
VREF    met4     top plate of XCfr
VLO     met4     top plate of XCfl
VHI     met4     top plate of XCfh
VSS     met2     left end of the strap
======  =======  ===============================================

Sign-off
--------

``signoff run signoff/pa_det.toml --out build/signoff/pa_det_core`` ends SIGNOFF PASS on
revision 919e811. The KLayout deck (one thread) and Magic's full rules find zero errors, and
netgen matches the 30 devices and 12 ports. The cell is 9527 um2, against 4849 um2 for the first
cut, and Magic extracts 543 fF of wiring capacitance. G and GR carry 44.7 and 48.9 fF of it, TAP
and TAPR 32.0 and 31.8 fF, X and Y 65.7 and 68.5 fF.

The configuration's row is the departure of the reading VREF - VDET from square law between drain
amplitudes of 0.131 and 0.263 V at 1.7 GHz (-6 and 0 dBm at the antenna), at most 1 dB. The
testbench ``benches/det_core.sp`` biases B from 1.5 uA into one diode-connected finger, so the
overdrive follows V_T over the corners much as the wrapper's loop holds it, and feeds VH through
the wrapper's PMOS header. An offset row with RF off was not chosen, because it reads zero on any
extraction of a symmetric layout.

==========  ===============  ================  =============
Corner      Low (mV)         High (mV)         Law (dB)
==========  ===============  ================  =============
tt          5.20             19.02             -0.38
slow        6.57             23.45             -0.49
fast        4.09             15.25             -0.30
==========  ===============  ================  =============

The figures are from ``signoff run signoff/pa_det.toml --out build/signoff/pa_det_core`` on
revision 919e811. B sits lower in this testbench than in the wrapper (0.66 V at tt against
0.82 V), because one finger at 1.5 uA is far from the detector's overdrive, so the row checks the
drawing and not the detector's gain.
