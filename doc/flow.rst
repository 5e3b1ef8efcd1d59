Logic block through the stock flow (pa_ctrl)
============================================

Design
------

``pa_ctrl`` holds the mode decode of the PA, its test port and the self-test
sequencer ("Self-test sequencer"). TCK enters
through an AND gate with TEST_EN and then the clock-gate cell
``sky130_fd_sc_hd__dlclkp_1``, whose GCLK clocks every register. Both cells
are explicit instances in ``rtl/pa_ctrl.sv``. We take the block through the
stock OpenROAD flow on sky130hd with ``make flow``, which runs
``flow/run.sh``. The script runs every stage from synthesis to the KLayout
DRC, with its work, results, logs and reports in ``build/flow``, and then
reads the figures back. A full run takes about a minute on three cores.

Constraints
-----------

The clock is created on the TCK port. Setup and hold are judged with a 5 %
derate (``set_timing_derate -early 0.95 -late 1.05``).

=========================  ====================================
Constraint                 Value
=========================  ====================================
TCK period                 10 ns
Input delay (EN LOW HIGH)  2 ns after the rising edge of TCK
Input delay (TEST_EN)      2 ns after the falling edge of TCK
Output delay (DATA)        1 ns before the rising edge of TCK
STROBE, PA_EN, ASEL, DSEL  at most 10 ns from TCK, EN or TEST_EN
Clock uncertainty          0.1 ns
Input transition           0.5 ns
Output load                20 fF
=========================  ====================================

TEST_EN gates TCK at the AND gate, so the tester must change it only while
TCK is low. Launched from the rising edge, it failed the gate's hold check at
the fast corner by about 1 ns in a trial run with a counter behind the clock
gate.

DATA is the only output that the tester samples on TCK. The other four go to
the analog side, which has no clock of its own. STROBE clocks the comparator's
latches, and LOW and HIGH are read back four TCK edges after a strobe, while
PA_EN, ASEL and DSEL switch the amplifier and the test mux between modes. Each
of them only has to arrive within one TCK period of the edge or input change
that moves it, so they get a maximum delay of one period instead of the
tester's output delay. Timed as data against the next rising edge with the
1 ns output delay, STROBE's path from TEST_EN through the clock gate had set
the worst setup slack (0.015 ns at slow on 58a7ec6), although no register
samples it.

Flow settings
-------------

The die is 70 by 70 um with a 50 by 50 um core. A core sized from
utilisation alone is too narrow for the power grid's met4 straps with only a
few dozen cells. The flow repairs both corners (CORNERS = slow fast) with a
0.1 ns setup and hold margin. The repair after the clock tree is moved into
``flow/post_cts.tcl``, which reads the SDC again once the tree is built.
SKIP_REPORT_METRICS is set because TEST_EN gates the clock ahead of the
clock gate, where the flow's own path reports never end.

=======  =====================================  ================
Corner   Liberty                                signoff corner
=======  =====================================  ================
slow     ``sky130_fd_sc_hd__ss_n40C_1v60``       slow (ss, 1.62 V, -40 C)
fast     ``sky130_fd_sc_hd__ff_100C_1v95``       fast (ff, 1.98 V, 85 C)
=======  =====================================  ================

Figures
-------

The script prints these figures as ``name = number``:

- ``violations`` is the sum of the detailed router's DRC errors, its antenna
  violations (nets and pins) and the markers of the flow's KLayout DRC on
  the final GDS.
- ``worst_slack_ns`` is the worst setup and hold slack at the slow and fast
  corners. Each corner is loaded alone in OpenSTA on the final netlist, its
  SPEF and the flow's final SDC, with propagated clocks.
- ``tck_period_ns`` is the period of the clock that OpenSTA timed.

A missing report, an unparsed figure or an untimed check makes the script
exit non-zero.

Results
-------

The run is ``signoff sim signoff/pa.toml flow --corner tt`` on revision ccfcf74,
with the self-test sequencer in ``rtl/pa_ctrl.sv`` and the constraints above.
The routed block holds 54 cells besides taps and fill, against 36 after
``synth/synth.sh``, because the flow adds input and output buffers and the
clock tree behind the clock gate. The run took 67 s on three cores.

=========================  ==========
Figure                     Value
=========================  ==========
violations                 0
setup slack, slow          2.153 ns
hold slack, slow           0.401 ns
setup slack, fast          2.646 ns
hold slack, fast           0.122 ns
worst_slack_ns             0.122
tck_period_ns              10
=========================  ==========

The worst setup path at slow is TEST_EN, launched 2 ns after TCK's falling
edge, into the AND gate's clock-gating check against the next rising edge
(2.15 ns), with the clock gate's GATE pin next (2.23 ns). The recovery of the
reset release has 3.40 ns, and the four analog-side outputs have 4.95 ns
(STROBE) to 6.26 ns (ASEL) against their one-period budget. Between
registers, setup has more than 6 ns at both corners. The least hold slack,
0.122 ns at fast, is the step from the first reset flop to the second. These
path figures come from OpenSTA on the final netlist and SPEF, one corner at a
time, loaded as ``flow/sta_corner.tcl`` loads them, with ``report_checks`` by
path group.

Not checked
-----------

Magic DRC is not run, so the npc.2 rule next to ``conb_1`` is not checked,
and no placement padding is given to ``conb_1``. The flow's own LVS target
fails as installed and is not run.
