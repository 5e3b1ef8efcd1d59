Window comparator
=================

``pa_cmp`` turns the detector reading r = V(VREF) - V(VDET) into two bits for
the logic. LOW is asserted when r is below 24 mV and HIGH when r is above
96 mV, which is the self-test level of 48 mV (6 dBm at the antenna) plus and
minus 3 dB. Both bits are sampled on the rising edge of STROBE and held until
the next one.

Thresholds
----------

The thresholds are hung from VREF, so they move with the detector's common
mode and never with a fixed reference. A resistor string from VREF carries a
current I into an NMOS sink, and its taps sit at TL = VREF - I R and
TH = VREF - 4 I R (plus a trim of 1/3 R) with R about 6 kohm and I about
4 uA. VDET feeds an identical string with an identical sink, so both detector
outputs lose the same I times their output resistance and the reading is not
disturbed. A second copy of the string, carrying no current, feeds the VDET
side of each latch so that every latch input sees the same resistance and
capacitance (0.1 pF) and the kickback is alike on both sides.

I is set by (VDD - VGS) across a long res_high_po resistor, mirrored by 4/4 um
devices. The threshold is then a resistor ratio times (VDD - VGS), so sheet
resistance cancels but supply and VGS do not (see the results).

Latches
-------

Each threshold has a StrongARM latch with low-VT PMOS inputs (8/0.5 um, about
3 mV offset sigma with an A_VT of 5 mV um), followed by inverters and a NAND
latch. PMOS inputs suit the detector, whose outputs sit a diode drop below VDD
(0.73, 0.90 and 1.06 V at slow, typical and fast). The inverters give ON and OP
the same load whatever the latch holds. Without them the latch showed several
millivolts of hysteresis.

EN gates the strobe, cuts the reference and forces both outputs low through
their output NOR gates, so the cell draws only leakage in power-down.

Results
-------

From ``signoff sim signoff/pa.toml cmp --corner CORNER``. The testbench drives
VREF and VDET through 10 kohm and 0.2 pF, strobes at 100 MHz with 1 ns edges,
and checks readings of 0, 20, 28, 90, 100 and 150 mV at three common modes
(0.6 V, VDD - 0.9 V and VDD - 0.7 V). Thresholds come from ramps of 1 mV a
strobe, so they are read to about 1 mV.

============== ======= ======= =======
Figure          tt      slow    fast
============== ======= ======= =======
thr_low_mv      24.6    19.8    28.6
thr_high_mv     97.6    80.7    114.6
decide_ns       1.08    3.90    0.76
i_cmp_ua        43      32      61
i_cmp_pd_ua     0.011   0.009   0.73
cmp_ok          1       0       0
============== ======= ======= =======

At slow and fast the window moves with (VDD - VGS) by about -18 % and +19 %,
so the cases at 20 and 90 mV (slow) and at 100 mV (fast) decide the other way.
A reference that sets I from VDD alone, or from the detector's own overdrive,
is needed before these corners pass. The power-down current at fast is above
the share of 0.5 uA that the detector and comparator have together.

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
