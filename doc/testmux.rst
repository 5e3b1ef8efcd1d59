Test multiplexer (pa_testmux)
=============================

Design
------

``pa_testmux`` puts one of three things on the TEST pin. In DC test mode
(ASEL high) a unity-gain buffer copies VDET to the pin. In self-test (DSEL
high) the data driver puts DATA on the pin. Otherwise three 0.42/15 um NMOS in
series hold the pin low with about 1.3 uA at 1.8 V. ASEL and DSEL are never
high together. The data driver is a tri-state inverter pair (60/0.15 um PMOS,
24/0.15 um NMOS) that edges 10 pF behind the bond wire in 1.9 / 2.8 / 1.6 ns
rising and 1.5 / 1.6 / 1.4 ns falling at tt / slow / fast, measured in a deck
run directly in ngspice that is not kept in the project.

The detector drives VDET from about 15 kohm, and the comparator reads VDET at
the same time as the tester. A plain transmission gate put the tester's 10 pF
straight on VDET, which slowed the detector to a time constant of about
150 ns and moved the comparator's readings by hundreds of millivolts. The
buffer's input is a MOS gate, so VDET carries no DC current and 13 to 22 fF
of extra load.

The buffer is a folded cascode with low-VT PMOS inputs, because VDET sits a
diode drop below VDD (0.73, 0.90 and 1.06 V at slow, typical and fast) and
falls by up to 150 mV with RF. The input pair's wells are tied to the tail
node. This keeps VT low enough at slow for the tail to stay saturated, and it
bootstraps the gate-to-source and gate-to-well capacitance inside the loop's
bandwidth. The fold nodes sit at 0.27 to 0.44 V, so the output can go down to
about 0.5 V at slow. The PMOS mirror is of the wide-swing kind, with low-VT
mirror devices and normal-VT cascodes.

The output node is the only high-impedance node, so the tester's 10 pF is the
compensation capacitor and no on-chip capacitor is needed. The loop crosses
over near 30 MHz. A 100 ohm poly resistor sits between the output node and
the pad, inside the feedback point. It damps the 1 nH bond wire against the
10 pF (the series RLC has a Q of about 0.1), and above 160 MHz it holds the
loop gain at gm times 100 ohm, which is about 0.2. It costs nothing at DC
because the tester's 1 Mohm draws only about 1 uA.

A reference of about 34 uA, (VDD - VGS) over a res_high_po resistor, sets all
currents. The tail takes 10 times the reference (about 340 uA at tt) and each
fold sink 10 times, which leaves about 190 uA in each cascode branch. The
buffer draws 0.85 mA at tt in DC test mode. The sinks set the slew rate at
35 mV/ns into 10 pF, so the pin comes up from the pull-down's 0 V and is
within 1 mV of its final level 56 to 85 ns after ASEL.

While ASEL is low the two reference switches are off and every bias node is
pulled to its rail, so the buffer draws only leakage. The switches are
0.5 um long, because 0.15 um switches leaked 0.1 uA each at fast. The
cascodes of the PMOS mirror are normal-VT for the same reason.

The feedback reaches the second input through a transmission gate that is
off while ASEL is low, and the gate side is then pulled to VDD. Without it,
the data driver's rail-to-rail edges on the pin reached the pair's gate, and
through the gate, tail and well capacitance of the pair they kicked VDET by
about 0.5 V in self-test (VDET held at 0.9 V through 15 kohm in a separate
deck). With the switch the kick is under 1 mV.

Ports
-----

=====  =========  =======================================================
Port   Direction  Use
=====  =========  =======================================================
ASEL   in         1.8 V logic, high puts VDET on TEST through the buffer
DSEL   in         1.8 V logic, high puts DATA on TEST
DATA   in         1.8 V logic, data for self-test
VDET   in         detector output
TEST   out        test pin, tester load 1 Mohm and 10 pF behind 1 nH
VDD    supply     1.8 V
VSS    ground
=====  =========  =======================================================

The buffer is the subcircuit ``pa_testmux_buf`` with its feedback input INN
brought out, and ``pa_testmux`` closes the loop. The testbench uses this to
open the loop.

Verification
------------

``benches/mux.sp`` drives VDET from 15 kohm at VDD - 0.9 V, raises ASEL
through 50 ohm with a 1 ns edge, and loads TEST with the bond wire, 150 fF of
pad and the tester. VDET then steps 100 mV down and back up, 500 ns apart.
The settling time is the last time TEST is 1 mV away from its final level,
the worse of the two steps. The gain error is the larger of the two steps'
errors in TEST's change against VDET's change.

The phase margin comes from a second copy of the buffer, with the same data
driver and load, whose loop is opened at INN by a Tian probe (a 0 V source
and an AC current source). Two AC runs give the loop gain as
T = 1 / (i1 v2 - v1 i2 + i2 + 1) - 1. The same copy, with the probe left
shorted, gives the input capacitance at 1 MHz.

The testbench also measures three circuits with known answers in the same
runs, and ``mux_ok`` is 0 if any of them is off. They are an RC of 10 ns on
the same step (46.05 ns to 1 mV), a divider of gain 0.99 (1 % error) and a
two-pole loop of 60 dB with poles at 1 kHz and 1 MHz (51.9 deg).

Results
-------

From ``signoff sim signoff/pa.toml mux --corner tt,slow,fast`` on revision 984a0c0. The targets are
a phase margin of at least 45 deg, settling within 100 ns, a gain error of at
most 0.5 % and an input load of about 50 fF at most.

======================== ======= ======= =======
Figure                    tt      slow    fast
======================== ======= ======= =======
mux_pm_deg                78.2    82.9    69.9
mux_unity_mhz             29.6    27.6    30.0
mux_loop_dc               847     865     756
mux_settle_ns             20.0    25.3    24.2
mux_wake_ns               57.4    85.2    64.4
mux_gain_error_pct        0.144   0.140   0.169
mux_cin_ff                16.8    12.8    21.8
mux_offset_mv             -0.37   -0.42   1.71
mux_on_ma                 0.85    0.61    1.12
mux_pd_ua                 0.0008  0.0002  0.19
mux_ok                    1       1       1
======================== ======= ======= =======

The gain error is set mostly by the tester's 1 Mohm, which takes the loop gain
down to gm times 1 Mohm in parallel with the buffer's own output resistance.
The offset cancels in the tester's difference of readings with RF on and off.
At fast it is larger because the diode-side PMOS cascode runs in its linear
region there.

The data driver's pull-up is a stack of two 80 um PMOS, the upper one gated
by DSEL. A single 60 um PMOS leaked 1.27 uA into the pin at fast, which in a
long power-down held TEST at 0.38 V against the pull-down and the tester's
1 Mohm. With the stack the test mux draws 0.19 uA at fast in power-down, and
TEST sits at 14 mV there (entry deck at fast on 984a0c0).

Whole amplifier
----------------

In ``benches/top.sp`` at tt (``signoff run signoff/pa.toml``, through ``.ci/run``) every
comparator decision is correct with the buffer in place. The readings are 46.8 mV at the test
drive, 0.03 mV with RF off, 5.4 mV at 10 dB below and 118.9 mV at 6 dB above. TEST's RF-on less
RF-off change follows VDET's within 0.12 mV, and TEST sits 0.09 mV from VDET.

VDET carries a square wave of about 40 mV peak to peak at the strobe's 100 MHz. In a separate deck
the same square wave moved TEST's average by 0.02 mV, so the buffer does not rectify it. The
bench's windows therefore span two whole strobe periods and start 188 ns after the enable. With
18 ns windows starting 130 ns after the enable, TEST still trailed VDET's settling and the step
check missed its 1 mV by 0.08 mV.
