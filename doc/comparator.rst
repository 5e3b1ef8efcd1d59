Window comparator
=================

``pa_cmp`` compares the detector output VDET with the two window outputs of ``pa_det``, VLO and
VHI, which are the detector's own copies driven to the window edges ("Envelope detector"). LOW is
asserted when VDET is above VLO, that is when the reading is below the low edge, and HIGH when
VDET is below VHI. Both bits are sampled on the rising edge of STROBE and held until the next
one. The window itself is set in the detector, so the comparator needs no reference, and neither
VBG nor a current from pa_ref.

The self-test window runs from 3 to 9 dBm on the drain scale of the datasheet ("Modes"). At tt
these edges are VDET 10.1 mV and 39.1 mV below its RF-off level (operating point of the edges
bench at tt on revision 5b30dd2).

Preamplifiers and latches
-------------------------

Each edge has a static preamplifier ahead of a StrongARM latch. The preamplifier is a low-VT
PMOS pair (120/1 um a side, body on the common source) with 60 kohm loads to VSS and a 20 uA
tail. Its gain is 8.1 at tt, 6.6 at slow and 8.9 at fast (operating point of pa_cmp in a
private deck, all inputs at VDD - 0.9 V). The latch's own offset, which exceeded 6 mV at five
of fourteen edges in seven samples of the cmp bench, therefore comes to about 1 mV or less at
the input. What is left is the pair's own offset, about 1.4 mV sigma by the kit's matching
constant for low-VT PMOS (10.9 mV um). Normal-VT PMOS would match about twice as well for the same
area, but they need about 1 V of V_SG, which leaves the tail nothing at the detector's 0.72 V
common mode at slow (see "Design failures").

The tails mirror one low-VT diode that carries about 10 uA, VDD less its V_SG across 110 kohm of
res_high_po. The loads are the same resistor type, so the gain follows only the diode's V_SG
and the temperature. The low-VT devices sit behind their own supply switch (VDDI), because with
only their gates pulled up they leak at ff and 85 C. In power-down the switch is open, the
diode's gate (PB) is pulled to VDD and the bias resistor is cut. The cmp bench then reads 0.09
to 0.13 uA, against 0.022 uA for the bare latches. Part of it is likely the diode's drain, which
PB pulls above the floating VDDI well. With the bodies on VDD it fell to 0.06 uA, but the
preamplifiers then ran at 29 uA and the comparator stuck at the lower common modes (see
"Design failures"), so the bodies stay on VDDI.

The latches are the first cut's, with low-VT PMOS inputs (8/0.5 um), followed by inverters and
a NAND latch. Their inputs now sit at the preamplifiers' output common mode, 0.39 V at slow to
0.76 V at fast, where they decide faster than at the detector's level. The inverters give ON
and OP the same load whatever the latch holds. Every normal-VT PMOS that is off in power-down is 0.25 um
long, because at 0.15 um the kit's PMOS leaks about 50 nA per um at ff and 85 C, and the first
version drew 1.2 uA in power-down there. The longer tail and clock buffer are twice as wide as in
the first cut, so that the decision at slow stays under 5 ns.

EN gates the strobe and forces both outputs low through their output NOR gates.

Kickback
--------

The latches kick their inputs hard at each strobe, mostly in common mode, and the common mode
turns into an offset wherever the two inputs see different networks. In the first cut the
latches sat right on the detector outputs, behind 20 kohm and 50 fF each. VDET fed two latches
while VLO and VHI fed one each, and that alone put both edges 5 to 6 mV low in the cmp bench. A
third, dummy latch therefore compares VLO with VHI, so that each detector output drives two
inputs. In a copy of the window bench at tt (strobe at 99.7 MHz, so that it does not lock to the
RF), the 20 fF that stands for the test mux and its wire on VDET moved the low edge by 1.0 dB
with no capacitor, by 0.2 dB with 25 fF and by under 0.01 dB with 50 fF.

The preamplifiers now take the kicks on their outputs, and only what couples back through the
input pair's C_gd reaches the detector. We kept the rest as it was. Every preamplifier input
sits behind 20 kohm and 50 fF, and the dummy is a preamplifier and a latch, so each detector
output still drives two matched inputs. VLO is always on the pair's first input and VHI on its
second, as in the shared preamplifiers.

The price is settling. Each preamplifier input gate is about 0.3 pF (C_gg at tt), which with
the 20 kohm in front of it makes a 7 ns pole on each input, and the detector output carries two
of them. The inputs decide a steady level in self-test, and VDET, VLO and VHI see the same
networks, so the common-mode part of the settling cancels.

Ports
-----

======  =========  =====================================================
Port    Direction  Use
======  =========  =====================================================
VDET    in         detector output
VLO     in         low window edge from pa_det
VHI     in         high window edge from pa_det
STROBE  in         sample on the rising edge, 1.8 V logic
EN      in         high enables; low holds LOW and HIGH low
LOW     out        reading below the window
HIGH    out        reading above the window
VDD     supply     1.8 V
VSS     ground
======  =========  =====================================================

Results
-------

Comparator alone, from ``signoff sim signoff/pa.toml cmp --corner C``. The testbench drives VDET,
VLO and VHI through an output network like the detector's (9 kohm, 0.1 pF, 7 kohm, 46 fF), with
VLO 20 mV and VHI 60 mV below the common mode, and strobes at 100 MHz with 1 ns edges. It checks
readings of 0, 14, 26, 54, 66 and 100 mV at three common modes (0.6 V, VDD - 0.9 V and
VDD - 0.7 V), then ramps the reading up through each edge and back at 0.2 mV a strobe at each
common mode. An edge is the mean of the two crossings, and the hysteresis is their difference.

==================  ======  ======  ======
Figure              tt      slow    fast
==================  ======  ======  ======
thr_low_mv          20.00   20.00   20.00
thr_high_mv         60.00   60.00   60.00
hyst_mv             1.07    1.11    1.05
decide_ns           1.13    1.76    0.89
i_cmp_ua            149.0   106.0   201.4
i_cmp_pd_ua         0.108   0.086   0.126
cmp_ok              1       1       1
==================  ======  ======  ======

The edges are the same at all three common modes to 0.01 mV. The hysteresis is now mostly the
inputs' lag. The 0.3 pF of each preamplifier gate, behind the 20 kohm and the testbench's output
network, delays each crossing by two to three strobes (about 0.5 mV of ramp), while the mean of
the two crossings stays on the edge. The decision is faster than with the bare
latches (1.76 ns at slow, 4.45 ns before), because the latch inputs sit lower. The preamplifiers
add about 70 uA at tt (10 uA of bias and 20 uA for each of three tails) and 100 uA at fast.

With the bare latches and mismatch (``signoff sim signoff/pa.toml cmp --corner tt --samples
8``, the first seven samples), the testbench's fixed readings, which sit only 6 mV from each
edge, failed in most samples. At VDD - 0.9 V five of the fourteen edges fell outside the
ramps, and the others lay between 2.3 mV below and 4.9 mV above the nominal edge. With the
preamplifiers, the first two samples (``signoff sim signoff/pa.toml cmp --corner tt --samples
2``) pass every fixed reading (cmp_ok 1). Their edges lie 0.6 mV above and 1.4 mV below the low
edge and 0.0 and 1.8 mV above the high edge, the same at all three common modes to 0.2 mV. The
other six samples were not run. The window samples below give the comparator's share directly.

Window
------

pa_det and pa_cmp together, from ``signoff sim signoff/pa.toml window --corner C``. pa_ref sets
IDET, with a PMOS diode on each of its other outputs, so its corner moves both edges as it does
in the amplifier. The drain is driven at 1.7 GHz through 32 ohm, and every level below is on the
drain scale (vd0 = 0.2625 V peak is 0 dBm). The testbench reads the bits at RF off and at a 6 dBm
drive, then ramps the drive from 0 to 6 dBm and back and from 6 to 12 dBm and back at 0.2 dB a
strobe. Each edge is the mean of the level at which its bit changes going up and coming down, so
the delay of the detector and the strobe cancels. Half the difference (the lag) is 0.43 to 0.55 dB.

========================  ======  ======  ======
Figure                    tt      slow    fast
========================  ======  ======  ======
window_low_dbm            3.10    2.20    3.50
window_high_dbm           9.00    8.40    9.70
low edge against tt, dB   0       -0.90   +0.40
high edge against tt, dB  0       -0.60   +0.70
reading_test_mv           19.8    24.6    16.7
window_ok                 1       1       1
========================  ======  ======  ======

The figures are from the drawn core of revision 919e811 with the string of revision 5b30dd2
(``--corner tt``, ``slow`` and ``fast``, ``--samples 0``), 296 to 323 s of CPU a run. The edges
are read to about 0.1 dB. Both edges move more over the corners than on the first cut (-0.60
and +0.40 dB for the low edge). We take it that the tap's shunt side is now mostly the larger
detector's gate, which does not follow the MIM corner, so the tap ratio follows the MIM corner
more than before. That was not separated in a run. The upper edge stays
below 9.7 dBm, under the 10.5 dBm P1dB that the amplifier has everywhere by design.

The edges bench, which reads the core at DC with pa_ref and idle comparator inputs, puts the low
edge 1.0 dB lower at tt (2.11 dBm) and 0.4 and 0.5 dB lower at slow and fast, while its upper edge
agrees with the window bench within 0.2 dB. The window bench's bit changes at 3.53 dBm going up and
at 2.67 dBm coming down at tt, both above the edges bench's level, so this is not the ramp's lag.
It is not traced. A reading of about 2.5 mV at the low edge is what it takes, so a systematic
offset of the LOW preamplifier or latch with this core's lower output impedance is the first
suspect.

Mismatch
--------

On this revision's common-centroid core, eight samples of the window bench
(``signoff sim signoff/pa.toml window --corner tt --samples 8`` on 5b30dd2, 2494 s of CPU with the
typical run) give these edges, against 3.10 and 9.00 dBm typical:

======  =============  ==============  ===============  =========
Sample  Low edge, dBm  High edge, dBm  Reading at test  window_ok
                                       drive, mV
======  =============  ==============  ===============  =========
1       2.50           8.70            20.76            1
2       2.90           9.40            18.77            1
3       3.20           10.10           17.06            1
4       4.30           10.20           16.33            1
5       2.50           8.50            20.19            1
6       2.90           8.90            20.47            1
7       2.40           8.50            20.16            1
8       1.70           8.40            21.25            1
======  =============  ==============  ===============  =========

The low edge now lies between 1.70 and 4.30 dBm (1.2 to 5.0 dBm on the first cut), -1.40 to
+1.20 dB from typical. The detector core alone keeps it within 0.98 dB in the edges bench
("Envelope detector"), so what is left is pa_ref's spread, which lifts both edges of samples 3
and 4, and the comparator's own offset. Samples 3 and 4 have their high edge above 10 dBm.

The table below is from the first cut's core, with the 2/2 um window copies and the 4/2 um
detector in separate groups. With mismatch the window spread far more than over the corners.
The eight samples of
``signoff sim signoff/pa.toml window --corner tt --samples 8`` were run with the bodies of the
preamplifiers' bias diode and tails on VDD instead of VDDI (29 uA tails, gain about 10.8), the
variant under the stuck comparator in "Design failures". The window bench starts enabled, and
the comparator decided correctly there. The last column is explained below.

======  =============  ==============  ===============  =========  ===================
Sample  Low edge, dBm  High edge, dBm  Reading at test  window_ok  Detector alone,
                                       drive, mV                   low edge, dBm
======  =============  ==============  ===============  =========  ===================
1       1.80           8.60            23.94            1          1.94
2       2.20           9.20            23.45            1          2.27
3       3.10           8.90            23.14            1          3.48
4       1.20           9.40            22.90            1          2.14
5       3.10           9.20            23.24            1          2.57
6       3.40           9.00            22.95            1          3.65
7       2.90           8.60            23.29            1          3.34
8       5.00           9.70            23.46            1          4.70
======  =============  ==============  ===============  =========  ===================

Every sample reads the test drive as a pass and RF off as LOW. The high edge now stays within
8.6 to 9.7 dBm, against 6.5 to 9.9 dBm with the bare latches, so sample 5's high edge, which sat
2.4 dB low, was the HIGH latch's own offset. The low edge still spreads from 1.2 to 5.0 dBm
(1.4 to 5.5 dBm before), and samples 1, 4 and 8 lie outside 2 to 4 dBm. On the
final netlist (``signoff sim signoff/pa.toml window --corner tt --samples 2``) samples 1 and 2
read 1.60 and 8.60 dBm and 2.40 and 9.40 dBm, both with window_ok 1, so the body connection
moves each edge by up to 0.2 dB.

To split the spread between the blocks, the last column takes the detector and its window
copies alone. It is VDET - VLO with RF off from ``signoff sim signoff/pa.toml det --corner tt
--samples 8``, turned into dBm by the square law against the same sample's reading at the test
drive in the window bench. The detector comes first in both testbenches, so we take it that
each sample draws the same mismatch for it in both. The same calculation on the typical runs
gives 3.01 dBm against the window bench's 3.00 dBm.

The detector alone spreads from 1.9 to 4.7 dBm, about 0.9 dB or 2.6 mV sigma at the 11.5 mV
that the low edge reads. The comparator adds between -0.9 and +0.5 dB to it (about 0.45 dB, or
1.2 mV, rms), where the bare latches showed up to 5 mV in the cmp bench and more than 6 mV at
five of fourteen edges. Most of what is left is therefore in the drawn core. Its detector,
replica, loads and window copies are 2/2 um fingers, 1.7 mV of V_T sigma each with the kit's
3.36 mV um for nfet_01v8. At the low edge the detector pair, the two loads and the two copies
add up to about 2.4 mV. To keep the low edge within 1 dB in every sample, that must come under
about 1 mV, which takes about six times the matched area in pa_det_core, with the loop and
string currents scaled so that V_ov stays at 0.256 V. The preamplifier's pair would then have
to grow as well, or store its offset during reset. The top bench's mismatch row was not run on
revision 265a61c.

Test multiplexer
----------------

The test pin is described in "Test multiplexer". A transmission gate first put
VDET on TEST, but the tester's 10 pF then hung on VDET and disturbed the
comparator's reading in DC test mode, so a unity-gain buffer now drives TEST.

Control logic
-------------

``rtl/pa_ctrl.sv`` decodes the modes and runs the self-test sequence ("Self-test
sequencer"). ``synth/synth.sh`` maps it onto 36 sky130_fd_sc_hd cells in
``spice/pa_ctrl.spice``, 10 of them flops. TCK enters through an and2_1 with
TEST_EN and then a sky130_fd_sc_hd__dlclkp_1. In DC test STROBE is the gated
clock, and in self-test the sequencer's own strobe, once a frame.

======= ======= ============ =============== ===== ===== ========= =========
EN      TEST_EN Mode         PA_EN           ASEL  DSEL  STROBE    DATA
======= ======= ============ =============== ===== ===== ========= =========
0       0       power-down   0               0     0     0         0
1       0       transmit     1               0     0     0         0
1       1       DC test      1               1     0     TCK       0
0       1       self-test    1 after one TCK 0     1     sequencer sequencer
======= ======= ============ =============== ===== ===== ========= =========

In power-down with TCK running at 100 MHz, the sequencer's netlist draws
0.030 uA from VDD at fast (``spice/pa_ctrl.spice`` alone at ff, 1.98 V and
85 C, a private deck run directly in ngspice). The first cut, with the clock
gate as the first cell and no sequencer, drew 0.71 uA at tt and 1.59 uA at
fast in the same kind of deck, against 0.9 nA with TCK still. That current
was the clock gate's own input inverters, which toggle with TCK whatever GATE
is, and an and2_1 in front of it brought the mode decode to 2 nA at fast.
