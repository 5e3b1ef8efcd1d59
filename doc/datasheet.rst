Broadband transmit PA, 1.2 to 2.4 GHz: datasheet
================================================

The PA is a class-A cascode power amplifier for the transmit path of a duty-cycled sub-3 GHz
radio, delivered as hard IP in SKY130. It gives at least 10 dBm at 1 dB compression from 1.2 to
2.4 GHz into a 50 ohm antenna behind a 1 nH bond wire, wakes within 100 ns of its enable, and has
two test modes for a production tester: a DC test that puts the detector voltage on the TEST pin,
and a self-test that shifts a pass/fail frame out on the tester clock. P1dB and the wake-up hold
over the supply and temperature ranges with typical, slow and fast devices and their own
passives. With the resistors and MIM high against fast devices at 85 C, P1dB falls to 8.8 to
10.0 dBm and the wake-up at the high supplies to 104 ns (make crossings on 435b589), listed as
unmet ("Recorded runs outside CI").

A resistive-feedback driver on the 1.8 V rail drives a thin-oxide common-source device under a
5 V cascode on the 3.3 V rail. The drain sees a third-order Chebyshev band-pass match whose first
series inductor includes the bond wire. A square-law detector, referenced to a matched replica,
reads the drain swing, and a window comparator turns the reading into LOW and HIGH. The output
stage and the detector core are drawn in Magic, and every figure on transistors below is taken
with their extracted netlists.

Pins
----

=======  =========  ===========================================  ===============================
Pin      Direction  Level                                        Bonding
=======  =========  ===========================================  ===============================
RFIN     in         50 ohm, AC-coupled on chip, up to 0 dBm      1 bond, 1 nH
RFOUT    out        drain pad, DC at VDD_PA                      1 mm bond, 1 nH and 0.25 ohm
EN       in         1.8 V CMOS, weak pull-down                   1 bond
TEST_EN  in         1.8 V CMOS, weak pull-down                   1 bond
TCK      in         1.8 V CMOS, at most 100 MHz                  1 bond
TEST     out        analog, 1.8 V CMOS or high impedance         1 bond, tester 1 Mohm and 10 pF
VDD_PA   supply     3.0 to 3.6 V                                 2 bonds, 0.6 nH together
VDD      supply     1.62 to 1.98 V                               1 bond, 1 nH
VSS_PA   ground     output stage, its drain capacitor and decap  4 down-bonds, 0.16 nH together
VSS      ground     driver, bias, detector, comparator, logic    2 down-bonds, 0.3 nH together
=======  =========  ===========================================  ===============================

The board completes the output match after the bond wire: a 0.979 nH trace, C_a 0.887 pF to
ground, C_b 3.225 pF in series and L3 12.65 nH to ground at the antenna ("Output match"). Every
figure of the amplifier below was simulated with these values.

Modes
-----

==  =======  ==========  =================================================  =====================
EN  TEST_EN  Mode        What runs                                          TEST
==  =======  ==========  =================================================  =====================
0   0        power-down  nothing; TCK stops at the first gate               high impedance, weak pull-down
1   0        transmit    the amplifier                                      high impedance
1   1        DC test     the amplifier, detector and buffer to TEST         VDET
0   1        self-test   the amplifier and the sequencer                    frame stream on TCK
==  =======  ==========  =================================================  =====================

TEST_EN must be low while the supplies ramp. In DC test the tester reads TEST with RF off and with
RF on, and the detector reading is the difference. VDET hangs from VDD through the detector's diode
loads and follows it almost one to one, so VDD must hold within 0.5 mV between the two readings.
That keeps the error to about 0.2 dB at the window's low edge, where the reading is about 10 mV at
typical (edges bench). Each rising TCK edge in DC test also strobes the comparator. The detector
error in the table below reads VREF - VDET inside the IP, so the error of the TEST reading itself
against the specification's 2 dB has not been measured.

In self-test the sequencer leaves reset two TCK edges after the mode change, waits 16 TCK, strobes
the comparator and shifts one 8-bit frame out, MSB first, with a fresh strobe for every frame.
Edges below count from R1, the first rising TCK edge after the mode change, with TCK at 100 MHz.
Each bit holds for one TCK period and is best read on TCK's falling edge.

===============================  ==============  =================
Event                            Edge            Time after R1
===============================  ==============  =================
sequencer leaves reset           R2              10 ns
strobe of frame k                R(18 + 8k)      170 + 80k ns
bit b of frame k on TEST         R(18 + 8k + b)  170 + 80k + 10b ns
===============================  ==============  =================

====  ======  =============================================
Bit   Value   Meaning
====  ======  =============================================
0-3   1110    header
4     LOW     reading below the window
5     HIGH    reading above the window
6     PASS    neither LOW nor HIGH
7     parity  makes the number of ones in the frame odd
====  ======  =============================================

A passing part sends 1110 0011, and a part below or above the window 1110 1001 or 1110 0101.
TEST stays low until the first strobe. The header appears only at frame starts in a stream of
legal frames, so the tester can start reading at any bit and lock on the first 1110 followed by a
legal payload.

The comparator's window is set on the drain swing at 1.7 GHz. Its edges are given in dBm on the
drain scale, which takes 0.2625 V peak at the drain as 0 dBm at the antenna, and on that scale the
window runs from 3 to 9 dBm at typical. On the board the drain swing is 0.80 of the antenna
voltage at 1.7 GHz (an ngspice AC run of the board's output network alone, driven at the drain
pad, with the values above, on revision 5d51f52). Thus 0 dBm at the antenna comes with 0.253 V
peak at the drain, and in antenna power the edges lie about 0.3 dB higher than on the drain scale.
The test drive is -14.35 dBm available at RFIN, which puts 7.6 dBm on the antenna at typical.

After a DC test every frame can be used. After entry from power-down the first strobe comes 173 ns
after the mode change at 100 MHz. The whole circuit reads PASS there at tt, slow and fast (entry
deck), but at two of the crossings (slow_hot and fast_passives_high) the first frame misread while
pa_ref and the detector's bias were still settling ("Recorded runs outside CI"), so the tester
should drop the first frame after power-down.

Electrical characteristics
--------------------------

The corners are tt (typical, 1.8 and 3.3 V, 27 C), slow (ss, 1.62 and 3.0 V, -40 C, resistors and
capacitors high) and fast (ff, 1.98 and 3.6 V, 85 C, resistors and capacitors low). Source names
where a figure comes from: "extracted" is the whole circuit on transistors with the output stage
and the detector core drawn and extracted (capacitance only) and the other blocks as schematics
with estimated wire loads, and "model" is the Python model with parameters from block simulations
at the same corner. Each figure is from ``signoff sim signoff/pa.toml BENCH --corner CORNER
--samples 0`` on the circuit and decks of revision 435b589, run by ``make datasheet``, with BENCH as
named in the last column, except the start-up row, which is from the signoff run of
``signoff/pa.toml`` on the same revision. ``.ci/run`` repeats every row, with the mismatch samples,
on each landing.

=====================================================  ============  ======  ======  ======  =========  ========
Figure                                                 Limit         tt      slow    fast    Source     Bench
=====================================================  ============  ======  ======  ======  =========  ========
P1dB at 1.7 GHz (dBm)                                  at least 10   11.98   12.26   11.50   extracted  p1db
P1dB at 1.7 GHz (dBm)                                                12.28   12.64   11.72   model      model
P1dB, model against transistors (dB)                   at most 0.5   0.30    0.39    0.22    model      model
P1dB flatness, 1.2 to 2.4 GHz (dB), stretch            at most 0.5   0.65    0.62    0.64    model      model
Gain at 1.7 GHz (dB)                                                 22.26   23.01   20.11   extracted  ac
Gain, least from 1.2 to 2.4 GHz (dB)                   at least 12   21.07   21.78   19.14   extracted  ac
Gain ripple, 1.2 to 2.4 GHz (dB)                       at most 2     1.67    1.76    1.28    extracted  ac
S11, greatest from 1.2 to 2.4 GHz (dB), stretch        at most -8    -10.18  -9.72   -10.52  extracted  ac
mu, least from 10 MHz to 20 GHz                        at least 1    1.0008  1.0007  1.0008  extracted  stability
mu, least from 10 MHz to 40 GHz                        at least 1    1.0004  1.0004  1.0004  extracted  stability
Quiescent current of the output stage (mA)             32.4 to 39.6  37.31   35.85   38.55   extracted  p1db
Active DC power, both supplies (mW)                    at most 160   146.8   129.4   162.6   extracted  p1db
Largest MIM voltage at P1dB (V)                        at most 5.0   3.33    3.03    3.63    extracted  p1db
Wake-up, EN to envelope within 1 dB (ns)               at most 100   52.9    81.4    56.2    extracted  wakeup
Start-up, supplies to quiescent current (ns)           at most 1000  138.2   174.8   136.0   extracted  startup
Power-down current, both supplies, TCK running (uA)    at most 5     0.007   0.005   0.30    extracted  pdown
Detector error, VREF - VDET, 0 to 10 dBm (dB)          at most 2     0.06    0.73    1.02    extracted  detector
Self-test window, low edge (dBm, drain scale)          2 to 4        3.30    2.91    3.80    extracted  window
Self-test window, high edge (dBm, drain scale)         8 to 10       9.30    9.10    9.90    extracted  window
Antenna power at the test drive (dBm)                                7.59    8.30    5.57    extracted  top
Whole circuit, DC test and self-test                   passes        yes     yes     yes     extracted  top
Self-test entered from power-down                      passes        yes     yes     yes     extracted  entry
M1's drain into VSWR 3:1, 0 dBm available (V)          at most 1.8                   1.76    extracted  rugged
Largest MIM voltage into VSWR 3:1 (V)                  at most 5.0                   3.65    extracted  rugged
M2's V_DS and V_GS into VSWR 3:1 (V)                   10.5, 5.5                     4.38,   extracted  rugged
                                                                                     1.60
=====================================================  ============  ======  ======  ======  =========  ========

The specification judges power-down current at fast only and active power at typical only. The
other corners are given for reference. Active power is the larger of the idle power and the power
at P1dB. The detector error is the worst over the detector bench's steps that fall within 0 to
10 dBm at the antenna, with the typical calibration constant. Each step lasts 25 ns and is read
over its last 10 ns. The self-test rows of the whole circuit decoded three frames at each corner,
a passing frame at the test drive, one read as RF went off and LOW once RF was off, from every
starting bit of the first frame. The ruggedness rows are judged at fast, where the drain and X
rise highest.

The sequencer's own figures are from ``signoff sim signoff/pa.toml logic --corner tt`` and
``signoff sim signoff/pa.toml flow --corner tt`` on ccfcf74: 0 failed checks on the RTL and on the
netlist in Icarus, 0 unknown outputs after reset, and through the stock OpenROAD flow on sky130hd 0
violations with a worst slack of 0.122 ns at a 10 ns TCK (slow and fast, 5 % derate).

Some figures are not met, and signoff/pending lists each with its reason. The flatness stretch
goal misses by 0.15 dB, because P1dB follows the output network's transimpedance, which the coil at
Q 8 tilts across the band ("Model of the PA"). The bias reference settles into 1 % in 143 to 153 ns
against 30 ns (row ref_wake, after four recorded attempts, "Bias reference"), and the detector's
bias is not within 1 % of its level 100 ns after EN (row detector_wake), although the whole
amplifier wakes inside 100 ns and the first self-test strobe after power-down reads PASS at the
three corners. In eight mismatch samples IDRV and IDET each leave 6 % of typical by about 0.05 uA
in one sample, and the window's low edge on the edges bench leaves 1 dB of typical in two samples
(the signoff run of ``signoff/pa.toml`` on 435b589).

Curves
------

Gain from the source to the antenna at the three corners (ac bench), with the band shaded:

.. image:: datasheet_gain.png

Antenna power against available input power at 1.7 GHz (p1db bench). The dotted lines mark P1dB:

.. image:: datasheet_transfer.png

P1dB across the band from the model at tt, slow and fast. On transistors it was run at the ends
of the supply and temperature ranges, and is least at 85 C with both supplies low ("Recorded runs
outside CI"). The dashed line is the specification's 10 dBm:

.. image:: datasheet_p1db_band.png

The detector's reading (VREF less VDET) against antenna power at 1.7 GHz (detector bench), with the
specified 0 to 10 dBm range shaded:

.. image:: datasheet_detector.png

The curves are drawn by ``python3 -m pa.datasheet`` from the run folders above.

Layout
------

The drawn core is the output stage with its drain capacitor, and the detector core with its
matched pair. Both are clean in DRC and LVS in their own configurations, ``signoff/pa_out.toml``
and ``signoff/pa_det.toml``, which ended SIGNOFF PASS in ``.ci/run`` on a clean clone of revision
95f9992 ("Layout of the output stage"). The pictures are made by ``make
picture`` from the GDS that ``make layout`` draws.

.. image:: layout_pa_out.png

.. image:: layout_pa_det_core.png
