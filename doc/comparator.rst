Window comparator
=================

``pa_cmp`` compares the detector output VDET with the two window outputs of ``pa_det``, VLO and
VHI, which are the detector's own copies driven to the window edges (doc/detector.rst). LOW is
asserted when VDET is above VLO, that is when the reading is below the low edge, and HIGH when
VDET is below VHI. Both bits are sampled on the rising edge of STROBE and held until the next
one. The window itself is set in the detector, so the comparator needs no reference, and neither
VBG nor a current from pa_ref.

The self-test window runs from 3 to 9 dBm at the antenna around the 6 dBm test drive. At tt
these edges are VDET 12.6 mV and 46 mV below its RF-off level (det bench, tt).

Latches
-------

Each edge has a StrongARM latch with low-VT PMOS inputs (8/0.5 um, about 3 mV offset sigma),
followed by inverters and a NAND latch, as in the first cut. PMOS inputs suit the detector, whose
outputs sit a diode drop below VDD (0.72 V at slow to 1.20 V at fast with RF off). The inverters
give ON and OP the same load whatever the latch holds. Every normal-VT PMOS that is off in
power-down is 0.25 um long, because at 0.15 um the kit's PMOS leaks about 50 nA per um at ff and
85 C, and the first version drew 1.2 uA in power-down there. The longer tail and clock buffer are
twice as wide as in the first cut, so that the decision at slow stays under 5 ns.

EN gates the strobe and forces both outputs low through their output NOR gates, so the cell
draws only leakage in power-down.

Kickback
--------

Every latch input sits behind 20 kohm and 50 fF. The latches kick their inputs hard at each
strobe, mostly in common mode, and the common mode turns into an offset wherever the two inputs
see different networks. VDET feeds two latches while VLO and VHI feed one each, and that alone
put both edges 5 to 6 mV low in the cmp bench. A third, dummy latch therefore compares VLO with
VHI, so that each detector output drives two latch inputs. Its inputs sit on the same side as the
shared latch's would (the dummy decides 0, as HIGH does near the low edge and LOW near the high
edge). The capacitors make the kicks small enough that the rest of each network matters little.
In a copy of the window bench at tt (strobe at 99.7 MHz, so that it does not lock to the RF), the
20 fF that stands for the test mux and its wire on VDET moved the low edge by 1.0 dB with no
capacitor, by 0.2 dB with 25 fF and by under 0.01 dB with 50 fF.

The price is settling. The four filters add about 0.2 pF to each detector output, and VDET
settles in 15 ns instead of 7 ns (doc/detector.rst). The inputs decide a steady level in self-test,
so this costs nothing there.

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
hyst_mv             0.27    0.34    2.95
decide_ns           1.51    4.45    1.05
i_cmp_ua            75.8    58.5    99.2
i_cmp_pd_ua         0.022   0.022   0.022
cmp_ok              1       1       1
==================  ======  ======  ======

The edges are the same at all three common modes to 0.1 mV. The 2.95 mV of hysteresis at fast is
at the 0.6 V common mode, where the detector never sits at fast (VDET is 1.15 to 1.20 V there).
At the other two it is 0.14 mV.

With mismatch (``signoff sim signoff/pa.toml cmp --corner tt --samples 8``) the testbench's
fixed readings sit only 6 mV from each edge, so cmp_ok is 0 in six of the eight samples. At
VDD - 0.9 V twelve of the sixteen edges fell within the ramps, between -5.5 and +5.8 mV of the
nominal one (3.3 mV rms), and the other four lay further out. The latches' offset is therefore
nearer 4 to 5 mV sigma than the planned 3 mV. The hysteresis stays under 0.3 mV wherever an
edge was found.

Window
------

pa_det and pa_cmp together, from ``signoff sim signoff/pa.toml window --corner C`` (crossings
with ``--corner slow --at temp=85`` and ``--corner fast --at vdd=1.62 --at temp=-40``). The drain
is driven at 1.7 GHz through 32 ohm, vd0 = 0.2625 V peak standing for 0 dBm at the antenna. The
testbench reads the bits at RF off and at the 6 dBm test drive, then ramps the drive from 0 to
6 dBm and back and from 6 to 12 dBm and back at 0.2 dB a strobe. Each edge is the mean of the
level at which its bit changes going up and coming down, so the delay of the detector and the
strobe cancels. Half the difference (the lag) is 0.13 to 0.26 dB in these runs.

=======================  ======  ======  ======  ========  =========
Figure                   tt      slow    fast    slow hot  fast cold
=======================  ======  ======  ======  ========  =========
window_low_dbm           3.20    2.30    3.80    2.50      3.80
window_high_dbm          8.90    8.50    9.30    8.50      9.40
low edge against tt, dB  0       -0.90   +0.60   -0.70     +0.60
high edge against tt, dB 0       -0.40   +0.40   -0.40     +0.50
reading_test_mv          24.7    28.3    21.9    27.8      23.2
window_ok                1       1       1       1         1
=======================  ======  ======  ======  ========  =========

Both edges stay within 1 dB of typical at every corner and crossing, the low edge with 0.1 dB to
spare at slow. The edges are read to about 0.1 dB. Of the -0.9 dB at slow, about 0.3 dB is the tap,
whose MIM capacitors grow by 11.5 % at the high capacitor corner while the gate capacitance does
not, and 0.14 dB the string current (the mirrors' channel-length modulation). The upper edge
stays below 9.4 dBm, under the 10.5 dBm P1dB that the amplifier has everywhere by design.

With mismatch the window spreads far more than over the corners, and the 3 dB between each edge
and the test drive is not always enough. Eight samples each, from ``signoff sim
signoff/pa.toml window --corner tt --samples 8`` and the same at the two crossings:

==========  ===============  ===============  =====================================
Run         Low edge, dBm    High edge, dBm   Test drive
==========  ===============  ===============  =====================================
tt          1.4 to 5.5       6.5 to 9.9       read as a pass in all eight
slow hot    0.6 to 4.9       8.3 to 9.7       sample 5 reads HIGH (high edge under 6 dBm)
fast cold   2.0 to 6.1       7.0 to 10.4      sample 8 reads LOW (low edge at 6.07 dBm)
==========  ===============  ===============  =====================================

At the low edge the reading is only 12.6 mV, so the latches' 4 to 5 mV of offset and the
detector's and the copies' own (about 2 mV) move the edge by more than 1 dB. Sample 5 puts the
high edge 2.4 dB low at every corner, more than the latch offsets seen in the cmp bench explain,
and has not been traced yet. This is open. A larger reading at the edges, a comparator with
less offset (a larger input pair, or offset storage in the reset phase) and a look at sample 5
are the next steps. The top bench's mismatch row, which drives the same levels through the
whole amplifier, must be expected to fail in some samples until then.

Test multiplexer
----------------

The test pin is described in doc/testmux.rst. A transmission gate first put
VDET on TEST, but the tester's 10 pF then hung on VDET and disturbed the
comparator's reading in DC test mode, so a unity-gain buffer now drives TEST.

Control logic
-------------

``rtl/pa_ctrl.sv`` decodes the modes and is mapped onto sky130_fd_sc_hd cells
by ``synth/synth.sh``, which writes ``spice/pa_ctrl.spice`` (seven cells). TCK
enters through a sky130_fd_sc_hd__dlclkp_1 enabled by TEST_EN, and STROBE is
the gated clock while EN is high.

======= ======= ============ ===== ===== ===== ========= =====
EN      TEST_EN Mode         PA_EN ASEL  DSEL  STROBE    DATA
======= ======= ============ ===== ===== ===== ========= =====
0       0       power-down   0     0     0     0         0
1       0       transmit     1     0     0     0         0
1       1       DC test      1     1     0     TCK       0
0       1       self-test    0     0     1     0         0
======= ======= ============ ===== ===== ===== ========= =====

A private deck stepped the four modes with TCK at 100 MHz and found every
output as in the table at tt and fast, with STROBE 0.43 ns behind TCK at tt.
In power-down with TCK running, the netlist draws 0.71 uA at tt and 1.59 uA
at fast from VDD, against 0.9 nA with TCK still. The current is the clock gate's
own input inverters, which toggle with TCK whatever GATE is. With an and2_1 as
the first cell instead it falls to 2 nA at fast.
