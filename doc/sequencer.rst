Self-test sequencer (pa_ctrl)
=============================

Design
------

``pa_ctrl`` decodes the four modes of the PA and, in self-test, runs the
sequence that turns the window comparator's decision into a bit stream on the
TEST pin. ``rtl/pa_ctrl.sv`` is mapped onto sky130_fd_sc_hd by
``synth/synth.sh``, which writes ``spice/pa_ctrl.spice`` (36 cells, 10 of
them ``dfrtp_1`` flops).

TCK first meets an ``and2_1`` with TEST_EN and then the clock-gate cell
``dlclkp_1``, whose output clocks every register. Both are explicit instances.
In power-down and transmit the tester clock therefore stops at one input of a
two-input gate, which keeps the logic's share of the power-down current small
with TCK running.

========  =========  ==================================================
Port      Direction  Use
========  =========  ==================================================
EN        in         amplifier enable from the radio
TEST_EN   in         test enable from the tester
TCK       in         tester clock, at most 100 MHz
LOW       in         comparator, reading below the window
HIGH      in         comparator, reading above the window
PA_EN     out        enable of every analog block
STROBE    out        comparator sample, on its rising edge
ASEL      out        VDET on TEST (DC test)
DSEL      out        DATA on TEST (self-test)
DATA      out        self-test stream
========  =========  ==================================================

=====  =======  ==========  ===============  ====  ====  ==============  ========
EN     TEST_EN  Mode        PA_EN            ASEL  DSEL  STROBE          DATA
=====  =======  ==========  ===============  ====  ====  ==============  ========
0      0        power-down  0                0     0     0               0
1      0        transmit    1                0     0     0               0
1      1        DC test     1                1     0     TCK (gated)     0
0      1        self-test   1 after one TCK  0     1     sequencer       sequencer
=====  =======  ==========  ===============  ====  ====  ==============  ========

Sequence
--------

The sequencer is held in reset whenever it is not in self-test, that is
while TEST_EN is low or EN is high. The reset acts at once and is released
through two TCK flops, so the first flop is the only one that can see TCK and
the release close together. A five-bit step counter then runs as below.

==========  =====================================================
Step        What happens
==========  =====================================================
0 to 15     wait, DATA low
15          the next edge raises STROBE and puts out the frame's first bit
16 to 22    the next edge puts out frame bits 1 to 7, STROBE falls after 16
23          the next edge raises STROBE and puts out the next frame's first bit, and the count returns to 16
24 to 31    never reached, the next edge returns to 0 (wait)
==========  =====================================================

PA_EN is EN or a flop that is set by the first gated TCK edge and cleared
only while TEST_EN is low. A change from DC test to self-test therefore keeps
the amplifier and the detector on, while the sequencer itself restarts from
step 0 and waits again.

pa_cmp samples on STROBE's rising edge and holds LOW and HIGH until the next
one ("Window comparator"). We read them four to seven edges after the strobe,
as the frame's bits 4 to 7 go out, so the comparator has 40 ns at 100 MHz to
decide, and the next strobe comes one edge after the last read. DATA is the
output of a flop, low in reset and until the first strobe.

Frame
-----

Each frame is 8 bits, sent MSB first: the header 1110, then LOW, HIGH, PASS
(neither LOW nor HIGH) and a parity bit that makes the number of ones in the
frame odd. A new sample is taken for every frame, and frames follow each
other with no gap.

=====  =====  ====  ======  ============  =============================
LOW    HIGH   PASS  Parity  Frame         Reading
=====  =====  ====  ======  ============  =============================
0      0      1     1       1110 0011     inside the window (pass)
1      0      0     1       1110 1001     below the window
0      1      0     1       1110 0101     above the window
1      1      0     0       1110 1100     both, a comparator fault
=====  =====  ====  ======  ============  =============================

In a stream of legal frames 1110 appears only at a frame start. Shifted by
one to three bits, a 4-bit window holds the header's 0 where 1110 needs a 1.
Shifted by four, it is a payload, which never reads 1110 because PASS is 1
only with LOW and HIGH both 0. Shifted by five to seven, it ends in a 1 of the
next header where 1110 needs its 0. The tester can therefore start reading at
any bit and lock on the first 1110 that is followed by a legal payload. The
header 1010 does not have this property (the design review's frame header
finding), since 1010 0011 followed by 1010 holds 1110 across the frame
boundary.

Timing
------

Edges are numbered from R1, the first rising edge of TCK after the mode
change into self-test. Times are for TCK at 100 MHz (10 ns period).

=====================================  ========================  ==================
Event                                  Edge                      Time after R1
=====================================  ========================  ==================
PA_EN rises (entry from power-down)    R1                        0 ns
first reset flop set                   R1                        0 ns
sequencer leaves reset                 R2                        10 ns
STROBE rises, frame k sampled          R(18 + 8k)                170 + 80k ns
STROBE falls                           R(19 + 8k)                180 + 80k ns
DATA bit b of frame k                  R(18 + 8k + b)            170 + 80k + 10b ns
LOW and HIGH read for bits 4 to 7      R(22 + 8k) to R(25 + 8k)  210 + 80k to 240 + 80k ns
=====================================  ========================  ==================

Bit b runs from 0 (the header's first 1) to 7 (parity), and each bit holds
for one TCK period. The first frame's bit 0 leaves on the same edge as its
strobe, and the last bit of frame k on the edge before the strobe of frame
k + 1.

On transistors we ran ``spice/pa_ctrl.spice`` alone at tt with 20 fF on each
output, entering self-test from power-down with TEST_EN rising about 2 ns
after TCK's falling edge (a private deck run directly in ngspice). PA_EN rose
0.78 ns after the 0.9 V crossing of R1, STROBE 0.72 ns after R18 and fell
after R19, the second strobe came at R26, and DATA rose 0.67 ns after R18 and
fell after R21 for the header's 0. Later bits were not measured there.

The mode change must keep away from the TCK edges, or R1 moves by one edge:

- TEST_EN changes only while TCK is low (the flow times it from the falling
  edge, "Logic block through the stock flow"). Rising together with TCK's
  falling edge, as EN and TEST_EN did in an earlier top bench, it can leave
  a runt pulse at the AND gate. In DC test that pulse can only
  set the flop that holds PA_EN, which EN holds high anyway, while the
  sequencer is in reset. On entry to self-test it can set the first reset
  flop and move every event one edge earlier.
- EN changes about 2 ns after a rising edge of TCK, as the flow assumes.

On entry from DC test (EN falls while TEST_EN stays high) R1 is the first
rising edge after EN falls, and the table holds the same way. PA_EN stays
high through the change if TCK had at least one rising edge in DC test. Until
R18, STROBE is low and DATA is low. Leaving self-test (EN rises or TEST_EN
falls) resets the sequencer at once through the flops' asynchronous resets,
so STROBE and DATA fall without waiting for TCK.

Reset rules
-----------

- The sequencer runs only in self-test, and restarts from step 0 on every
  entry into self-test.
- TEST_EN must be low while the supplies ramp. The flop that holds PA_EN is
  cleared only by TEST_EN low, so a part that powers up in a test mode can
  hold an unknown PA_EN until its first TCK edge.
- With TCK stopped the sequencer holds its state, and resumes on the next
  edge.
- Every unused step returns to the wait.

What the tester does
--------------------

1. Hold TEST_EN low while the supplies ramp.
2. Change TEST_EN only while TCK is low, and EN about 2 ns after a rising
   edge.
3. Enter self-test from power-down (raise TEST_EN) or from DC test (lower
   EN), with TCK running at up to 100 MHz.
4. Read TEST at the falling edge of TCK, lock on the first 1110 followed by a
   legal payload, and check the parity of every frame.
5. Drop the first frame after entry from power-down. Its strobe comes 173 ns
   after the mode change at 100 MHz, and the entry deck reads PASS there at
   tt, slow and fast but not at the crossings slow_hot and
   fast_passives_high, where pa_ref and the detector's bias settle later
   ("Recorded runs outside CI"). After a DC test every frame can be used.

Verification
------------

``sh tests/logic/run.sh`` (``make logic``, bench ``logic``) synthesises the
RTL again into ``build/logic`` and runs two testbenches in Icarus on the RTL
and on that netlist with the kit's cell models (``-DFUNCTIONAL
-DUNIT_DELAY=#1``). The testbenches run TCK at 40 ns so that the unit delays
of the cell models settle well inside each half period.

``tests/logic/tb_logic.sv`` compares all five outputs, twice a TCK period,
with ``tests/logic/reference.sv``, a behavioural model that counts TCK edges
from the mode change and builds each frame from its own sample of the
comparator's input. A comparator model in the testbench samples on STROBE
with a 3 ns delay and holds, while the level it is given changes every
period, so a frame built from anything but the held sample fails. The
testbench runs power-down, transmit, DC test and self-test with TCK running
and stopped, entry from DC test and from power-down, TCK stopped inside a
frame, and then 300 random mode changes with a fixed seed. Every change from
one mode to another must have occurred at least once, and each LOW and HIGH
pair must have been sampled by at least 10 self-test strobes. The tester's
decoder starts at every bit of each self-test session, locks as described
above, and checks every frame it reads against the reference.

``tests/logic/tb_reset.sv`` starts with every register and input unknown,
powers up in power-down or transmit with TCK running or stopped (four runs),
then goes through DC test, self-test, power-down and transmit. It counts
every output that is unknown at any check point after TEST_EN has been low.
The comparator model's outputs stay unknown until its first strobe.

From ``signoff sim signoff/pa.toml logic --corner tt`` on revision 58a7ec6:

===========================  =========  =========
Figure                       RTL        netlist
===========================  =========  =========
compare points               20644      20644
frames read by the decoder   16081      16081
failures                     0          0
reset_unknowns (four runs)   0          0
===========================  =========  =========

The planted fault ``tests/faults/header_1010.patch`` (header 1010) was
applied to a copy of the project in ``/tmp``, where the same command read
10130 failures on the RTL and 10130 on the netlist, 20260 in all, so the row
logic_bench missed.

The flow's figures are in "Logic block through the stock flow".

Power-down with TCK running at 100 MHz, from ``signoff sim signoff/pa.toml
pdown --corner fast`` on revision 58a7ec6 after ``make layout``, draws 1.59 uA
for the whole IP (1.577 uA from VDD and 0.008 uA from VDD_PA) against the
specification's 5 uA. It read 1.58 uA with the eight-cell mode decode too.
The sequencer's netlist alone draws 0.030 uA at fast ("Window comparator",
control logic).

The top bench runs the whole circuit on transistors through both test
modes. It starts at its operating point in DC test, reads the comparator and
TEST at four drives, and then lets EN fall 7 ns after a rising TCK edge, in
TCK's low half, into self-test with RF at the test drive. RF goes off 534 ns
into the run, 2 ns before the second strobe, while frame 1 shifts. ``python3
-m pa.post top`` samples TEST at every falling TCK edge after the change,
checks that TEST stays low until the first strobe, and decodes the stream
with ``pa.frame`` from each bit of the first frame in turn. Frames strobed
before RF went off must pass, and frames strobed 80 ns or more after it must
read LOW. From ``signoff sim signoff/pa.toml top --corner tt,slow,fast
--samples 0`` on the circuit of 77640cd it decoded three frames at each
corner, strobed at 456, 536 and 616 ns, the first passing, the second read as
RF went off, and the third LOW, with function_ok 1 at each corner. The eight
mismatch samples run in CI.

The entry deck (``benches/entry.sp``) is the tester's first entry. It starts
at the operating point in power-down with RF at the test drive and TCK
running, checks that TEST, PA_EN, LOW and HIGH are low there, and raises
TEST_EN with EN low 13 ns into the run. The first strobe comes 173 ns later,
at 186 ns, and frames strobed at 186 and 266 ns must pass. RF goes off at
272 ns, and the frame strobed at 346 ns must read LOW. ``python3 -m pa.post
entry`` reads the stream as for the top bench. On the circuit of 77640cd
every frame read PASS from the first strobe at tt, slow and fast (row
selftest_entry).
