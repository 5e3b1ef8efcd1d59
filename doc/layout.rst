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
beside M2 (twelve fingers of 10 um), each in its own substrate guard ring from the generator, and
X is one short m2 plate that picks up M1's drains and M2's sources. G and CAS leave the gate bars
of each device through a vertical m1 riser to a bus above the row (G on m2, CAS on m3).

M1's sources go down on an m2 plate to the VSS_PA strap under the row, which is m1, m2 and m3
over a substrate tap, and the bottom sides of both guard rings are tied into it. M2's drains go
up through m2, m3 and m4 to a m5 bus along the row, which is D. At the right end the D bus
covers C_X, whose bottom plate goes down to its series resistor and on into the strap. At the
left end the CAS bypass MIM returns its bottom plate to the strap on m3, and its top plate goes
on m4 to the damping resistor, which sits above the first slice and joins the CAS bus.

M2's drains and sources are picked up in a 1.4 um band at the far ends of the fingers rather than
by plates over the whole device. With full plates the D plate lay over X's strips and the X plate
over D's, which put 19 fF between D and X in every slice. The bands bring it to 14 fF, and most
of what is left is the coupling between neighbouring strips of the generator's device.

Every port is labelled on metal in the top cell.

======  =======  =====================================================
Port    Layer    Where
======  =======  =====================================================
G       met2     left end of the G bus
CAS     met3     right end of the CAS bus
D       met5     D bus over C_X, where the pad connection is made
VSS_PA  met1     left end of the strap
======  =======  =====================================================

The wires are sized for 36 mA DC and about 60 mA peak, using the DC ratings of the kit's
technology LEF at 90 C.

==================  =============================  ============
Wire                Drawn                          DC rating
==================  =============================  ============
D bus               met5, 6 um                     61 mA
VSS_PA strap        met1, met2 and met3, 5 um      62 mA
==================  =============================  ============

Sign-off
--------

``signoff run signoff/pa_out.toml`` ends SIGNOFF PASS. The KLayout deck (``sky130A_mr.drc``, one
thread) and Magic's full rules both find zero errors, and netgen matches the extracted layout to
the schematic. The cell is 10213 um2, and Magic extracts 730 fF of wiring capacitance
(``pa_out.wiring_fF``), with parasitics "c".

The configuration has one row of its own, on the drain current with the gate held at 0.96 V,
the bias that gives about 36 mA on the schematic at typical. The fast corner draws the most
there, and the row holds it under the 60 mA that the drawn D bus and VSS_PA strap carry.

==========  ==============  ==============
Corner      Extracted (mA)  Schematic (mA)
==========  ==============  ==============
tt          35.74           35.74
slow        24.48           24.91
fast        47.04           46.64
==========  ==============  ==============

The extracted figures are from ``signoff run signoff/pa_out.toml`` and the schematic ones from
``signoff sim signoff/pa_out.toml out --corner tt,slow,fast --schematic``. The limit is 60 mA.

Drain capacitance
-----------------

The same bench biases the stage at 36 mA at each corner and reads the capacitance at D at
1.7 GHz, with C_X included. C_X is now a 6 um square damper with 100 ohm (it was 11.6 um with
40 ohm), because the stage brought more than the match's first C1 on its own.

==========  ==============  ==============
Corner      Extracted (pF)  Schematic (pF)
==========  ==============  ==============
tt          0.877           0.714
slow        0.903           0.743
fast        0.832           0.666
==========  ==============  ==============

The extracted figures are from ``signoff run signoff/pa_out.toml`` and the schematic ones from
``signoff sim signoff/pa_out.toml out --corner tt,slow,fast --schematic``. With the pad
(0.15 pF), the detector tap (0.05 pF) and the coil (0.05 pF) the drain carries about 1.13 pF, and
the match is now sized for exactly that C1 ("Output match").

Whole amplifier
---------------

``signoff/pa.toml`` gives pa_out and pa_det_core their layouts, so the benches of the whole
amplifier simulate the extracted cells. The ac bench at typical, against the schematic:

==================================  =========  =========
Figure                              Extracted  Schematic
==================================  =========  =========
Least gain, 1.2 to 2.4 GHz (dB)     20.20      20.59
Greatest gain (dB)                  21.60      21.93
Gain ripple (dB)                    1.41       1.33
S11, greatest (dB)                  -10.56     -10.59
==================================  =========  =========

The extracted column is from ``signoff run signoff/pa.toml`` and the schematic column from
``signoff sim signoff/pa.toml ac --corner tt --schematic``, both with the match sized for the
drawn stage's C1 of 1.13 pF.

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
