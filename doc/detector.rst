Envelope detector (pa_det)
==========================

Design
------

The detector reads the output stage's drain through a capacitive tap. Two equal MIM capacitors
in series (XCs1 from D to TAP, XCs2 from TAP to G) feed the gate of an NMOS in square law, and
the gate's own capacitance and wiring form the shunt side of the divider. The ratio is about 0.3
on the extracted core, so the gate sees about 80 mV peak at 0 dBm antenna power and 0.26 V peak
at 10 dBm, and the tap loads D with about 70 fF. The gate takes its DC level from the bias node
B through 15 kohm. We first had 100 kohm there, but the gate's capacitance is nonlinear, so after
every change of RF level the gate's mean moved by a few millivolts and came back with a 20 ns
time constant (see "Design failures").

The tap is split because D sits at 3.0 to 3.6 V DC and swings several volts, and the kit's MIM
model is valid to 5.0 V across a capacitor (SKY130 device documentation, MiM capacitor, operating
voltages). TAP has no other DC path, so XRtap (21 kohm, against 470 ohm for XCs1 at 1.7 GHz)
holds it at D's DC level. XCs1 then carries only its share of the swing, and XCs2 carries
D - B (2.2 to 2.8 V) plus the same share. With the tap ratio of 0.3 each MIM takes 0.35 of the
drain's swing, so at the 5.78 V peak on D quoted in the design review (finding 17) XCs1 sees
about 0.8 V and XCs2 about 3.6 V, where the single MIM saw about 4.4 V. These are hand figures
from the divider. The ruggedness testbench reads the same nodes, which are named plainly:

====================  ===================================  ============================
MIM                   Nodes                                Carries
====================  ===================================  ============================
XCs1 (upper, tap)     ``xcore.d``, ``xcore.tap``           swing share, no DC
XCs2 (lower, tap)     ``xcore.tap``, ``xcore.g``           D - B and the swing share
XCsr1, XCsr2 (dummy)  VSS, ``xcore.tapr``, ``xcore.gr``    B at DC only
====================  ===================================  ============================

(``xcore`` is the core's instance in pa_det, so in pa_top the tap node is ``xdet.xcore.tap``.)

The detector's drain current rises with the square of the gate swing. A capacitor on its drain
averages it, and a diode-connected NMOS of the same size turns the average into VDET, which falls
as the power rises. An identical replica with a dummy tap gives VREF. The reading is
r = VREF - VDET. For a device at overdrive V_ov and a gate swing of V_pk peak the matched load
gives

    r = V_pk^2 / (4 V_ov)

for small readings, and the device constant K cancels between detector and load. The loads sit
on one header PMOS, in an isolated p-well with their bodies tied to their sources.

Overdrive loop
--------------

What is left is V_ov, and a flat bias current would bring K back as K^1/2. So V_ov is held by a
loop instead. Ma (four fingers) has its gate on B, Mb (sixteen fingers) is diode-connected at GB,
and a PMOS mirror makes their currents equal. In square law that forces

    V_ov = (B - GB) sqrt(m) / (sqrt(m) - 1) = 2 (B - GB)    for m = 4

and B - GB is a resistor drop carrying a copy of IDET, that is a resistor ratio of VBG. Every
finger whose gate sits at B (detector, replica, Ma) then runs at that overdrive whatever K does.
The loop gain around Ma, the mirror and Mb is 1/sqrt(m) in strong inversion and approaches 1 in
weak inversion, and the tenth of the string current that the sink leaves in Mb (below) keeps the
loop off zero current.

The forced difference is 130 mV at tt (operating point of the edges bench on the drawn core).
On the first cut, operating-point runs of the detector alone put V_ov, taken as 2 I / g_m of the
detector, at 0.256 V at tt, 0.240 V at slow and 0.267 V at fast. Mb sits in moderate inversion,
where the V_GS difference also depends on the thermal voltage, so the loop takes out most but not
all of the spread.

Every matched NMOS (detector, replica, loads, window copies, Ma and Mb) is made of the same
2/2 um finger, so narrow-width effects do not shift one against another. L = 2 um is a
compromise. It halves the offset per unit of current against L = 1 um, but puts the device's f_T
near 0.4 GHz, under the 1.7 GHz it detects. The kit's models are quasi-static. Their charge-based
NQS option (trnqsmod), tried in a private deck on the device alone with a 0.15 V swing at
1.7 GHz, changed the detected current by under 0.3 % at L = 1, 2 and 4 um. That model does not
settle whether a real channel this long still rectifies fully, which only silicon will.

Bias string and window copies
-----------------------------

IDET (10 uA, VBG / R_REF) enters a low-VT PMOS diode (32/2 um). Low VT keeps the pin well above
the 0.4 V that pa_ref needs at slow. A 2:1 copy gives 20 uA to the top of a single res_high_po
string, and a 1:1 copy feeds an NMOS mirror that sinks 0.9 of the string current at the bottom.
From the top, the string's taps are (operating point of the edges bench at tt, drawn core):

====  ===========  ================================================
Tap   At tt        Use
====  ===========  ================================================
HP    B + 158 mV   gate of the high edge's upper copy
LP    B + 78 mV    gate of the low edge's upper copy
B     0.822 V      detector and replica bias, gate of Ma
LM    B - 78 mV    gate of the low edge's lower copy
GB    B - 130 mV   Mb, the loop's sixteen-finger device
HM    B - 162 mV   gate of the high edge's lower copy
====  ===========  ================================================

Only gates hang on the taps above GB, so one current flows through all of them and B + dV and
B - dV are equal to resistor matching. The piece below GB carries 0.9 of that current, which its
length makes up for. Every step is a resistor ratio of VBG.

Each window edge is a pair of half-width copies of the detector (four 2/2 fingers each) with
gates at B + dV and B - dV and drains joined into a load like the detector's, with the same
filter. The pair draws K/2 (V_ov^2 + dV^2) in a detector's width, and the detector draws K/2
(V_ov^2 + V_pk^2 / 2), so the pair's output equals VDET at V_pk = sqrt(2) dV whatever K and V_ov
are. The linear term K V_ov dV cancels within the pair, which is why a single step can't be used.
The outputs VLO and VHI are compared with VDET in pa_cmp. The resistor lengths were set on the
drawn core so that the window bench puts the edges near 3 and 9 dBm at tt, on the drain scale of
the datasheet ("Modes").

The window copies live in pa_det because they hang on the same string as B, so B + dV and B - dV
are exact to resistor matching. They also share the loads' header, so a header drop moves VDET,
VLO and VHI together, and they are copies of the detector device, so they share its matched
array. pa_cmp stays a plain comparator and needs neither VBG nor ICMP.

The detector, its replica and the four window copies sit in one common-centroid row of 36
fingers with two dummies at each end ("Layout of the detector core"). Each device has four times
the fingers of the first cut (detector and replica 16/2 um, each window copy 8/2 um, each load
16/2 um). At the low edge the reading is VDET - VLO of about 10 mV, and four terms of V_T
mismatch (detector, its load, the pair, the pair's load) move it. With the kit's 3.36 mV um for
nfet_01v8 each term is 0.59 mV at eight fingers, about 1.2 mV together, where the first cut's
2/2 and 4/2 um groups left about 2.4 mV.

Wake
----

In power-down the mirrors' supply switch, the header and the sink are off, B is pulled to VSS,
the IDET mirror's gates are pulled to VSS and all four outputs are held low. The mirror's gates
rest low because the supply switch already cuts the low-VT devices. At EN the diode then comes
up from the conducting side, which takes a few nanoseconds, where pulling the gates down from VDD
with pa_ref's 10 uA took about 150 ns.

B and its gates (about 0.7 pF with G and GR behind their 15 kohm) are lifted by a MIM (XCkb,
18 by 18 um) from K, which rises one inverter after ENB has let B's clamp go. The string now
runs at 20 uA, so B sees 6 kohm of string instead of 23 kohm. What is left is set by the overdrive
loop, whose gain is close to 1 near its operating point, so an error on B dies out over about
50 ns. A kick from VDD lands B short of its level at slow and past it at fast, so the row on this
settling is not met at slow and fast:

=============================================  ======  ======  ======
Figure (edges bench, drawn core)               tt      slow    fast
=============================================  ======  ======  ======
B within 1 % of its level after EN, ns         49.2    110.3   117.6
=============================================  ======  ======  ======

The figures are from ``signoff sim signoff/pa.toml edges --corner C --samples 0`` on revision
5b30dd2. The reading VREF - VDET with RF off is within 0.2 mV of its level 65.8 and 55.1 ns after
EN at tt and fast and never leaves that band at slow, since B moves detector and replica alike,
but the gain does not, since it follows B's overdrive, so the detector bench reads only after B.
The first cut's B, kicked 0.3 to 0.6 V high, was not within 1 % by 160 ns at slow in the same
testbench (``--schematic`` on caed314). The four designs tried are listed in "Design failures".

The self-test sequencer waits 16 TCK (160 ns) after it enables the amplifier before its first
strobe ("Self-test sequencer"). That outlasts B's settling at every corner by 42 ns or more, so
the wait was kept.

Window edges in mismatch
------------------------

The edges testbench (``benches/edges.sp``) runs pa_det with pa_ref, the comparator as idle load
and the wires on the outputs. It first takes the enabled operating point, where VDET - VLO and
VDET - VHI with RF off are the edges in volts. It then runs the wake from power-down with RF off
(160 ns), and from the operating point again RF steps of 3 dBm for 60 ns and 9 dBm for 50 ns. Each
edge is turned into dBm on the drain scale by the square law from the nearer step, against the
fall of VDET - VLO or VDET - VHI there, since VLO and VHI move a little with RF as well. A run
takes 27 to 35 s of CPU.

===========  ==============  ===============  ========  ===================
Sample       Low edge, dBm   High edge, dBm   VBG, V    B within 1 %, ns
===========  ==============  ===============  ========  ===================
typical      2.11            8.94             0.606     49.2
1            1.50            8.82             0.603     36.5
2            1.78            9.32             0.602     32.6
3            2.00            9.91             0.670     51.9
4            3.09            10.21            0.681     27.6
5            1.21            8.62             0.653     76.8
6            2.83            8.92             0.601     83.4
7            1.86            8.87             0.615     63.5
8            1.68            8.33             0.582     38.3
===========  ==============  ===============  ========  ===================

The rows are from ``signoff sim signoff/pa.toml edges --corner tt --samples 8`` and the typical
line from ``--samples 0``, both on revision 5b30dd2. The low edge stays within 0.98 dB of typical
in all eight samples (1.21 to 3.09 dBm), against 1.2 to 5.0 dBm for the first cut's window
bench. The high edge stays within 1 dB except in samples 3 and 4, whose VBG is 11 and 12 % high.
Each edge is sqrt(2) dV at the gate, and dV is a copy of IDET, that is VBG / R_REF, so pa_ref's
spread moves both edges by 20 log10 of its ratio. The high edge moves a little more because the
overdrive, which follows IDET as well, lowers the detector's gain where it already compresses.

The rows ``window_low_spread`` and ``window_high_spread`` hold each edge within 1 dB of the
bench's own typical edge (1.1 to 3.1 dBm and 7.95 to 9.95 dBm) in the eight samples. The window
bench with the comparator reads the low edge 1.0 dB higher at tt ("Window comparator"), so the
rows are not set about the window bench's levels. The existing rows ``window_low`` and
``window_high`` still judge the window bench at the three corners.

Test drive
----------

The self-test drive is one fixed input level, -14.35 dBm available at RFIN (0.12103 V peak of
open-circuit envelope in ``benches/top.sp`` and ``benches/entry.sp``), so the amplifier's gain
spread moves it at the antenna. The window bench's edges move the other way at the binding
corners: the high edge is lowest at slow and the low edge highest at fast. The antenna powers
below are from the top bench, and the edges from the window bench (3.30, 2.91 and 3.80 dBm low,
9.30, 9.10 and 9.90 dBm high). Both are the datasheet's runs, ``signoff sim signoff/pa.toml BENCH
--corner tt,slow,fast --samples 0`` on revision 435b589.

======  =====================  ======================  =========================
Corner  Antenna power, dBm     Above the low edge, dB  Below the high edge, dB
======  =====================  ======================  =========================
tt      7.59                   4.29                    1.71
slow    8.30                   5.39                    0.80
fast    5.57                   1.77                    4.33
======  =====================  ======================  =========================

The edges are on the drain scale (datasheet, "Modes"), which puts them about 0.3 dB below their
level in antenna power. In antenna power the margin above the low edge is therefore about 0.3 dB
smaller than the table gives, 1.45 dB at fast, and the margin below the high edge about 0.3 dB
larger, 1.12 dB at slow.

In the comparator's own terms, against the thresholds of the edges bench, the reading at the test
drive is 13.04 mV against 9.74 mV at fast (1.27 dB above the low edge) and 35.75 mV against
44.15 mV at slow (0.92 dB below the high edge). The 6 dB high case reads 44.41 mV against 38.02 mV
at fast (0.67 dB over the high edge). These are the top and edges benches in the CI run of
966fc31, whose circuit is that of 435b589. The whole circuit passes at every corner.

A margin of 2 dB on each side is out of reach with one drive level. The antenna power moves
8.30 - 5.57 = 2.73 dB between slow and fast, and the high edge at slow lies 9.10 - 3.80 = 5.30 dB
above the low edge at fast, which leaves 2.57 dB, or 1.28 dB on each side. Two decibels on each
side would need 6.73 dB between those two edges. Even a 6 dB window that did not move over the
corners would leave only (6 - 2.73) / 2 = 1.64 dB.

Filters
-------

Each drain node has 77 fF of MIM and the load's own gate capacitance, then 6 kohm and 46 fF. VDET
then drives two of the comparator's kickback filters, 20 kohm and 50 fF before each
preamplifier input, whose gate adds about 0.3 pF. The loads now carry four times the current, so
the outputs settle faster than on the first cut, where the reading took 48 ns to settle within
2 % at tt (det bench, 60 ns steps).

Ports
-----

=====  =========  ==========================================================
Port   Direction  Use
=====  =========  ==========================================================
D      in         output stage drain, DC at VDD_PA
EN     in         1.8 V logic, high enables
IDET   in         pa_ref's current sink (10 uA, VBG / R_REF), pin at 0.7 to 1.4 V
VDET   out        detector output, falls as power rises
VREF   out        replica output
VLO    out        low window edge, to pa_cmp
VHI    out        high window edge, to pa_cmp
VDD    supply     1.8 V
VSS    ground
=====  =========  ==========================================================

The matched part is drawn as one cell, ``pa_det_core`` (spice/pa_det_core.spice: tap and dummy
tap, detector and replica, the window copies, their loads and filters; "Layout of the detector core").
``pa_det`` (spice/pa_det.spice) wraps it with the mirrors, the loop, the string, the wake kick on
B and the switches, which stay schematic. Because pa_det is a level above a drawn cell, it is not
a cell of the library and the benches include its file.

Calibration
-----------

The estimate of antenna power is P = 10 log10(r / 1 V) + K_CAL_DB, with K_CAL_DB the typical
constant at 5 dBm, held in ``pa/detector_cal.py`` (``make calibrate``). It is 23.28 dB for this
detector, from the detector bench at tt on revision 5b30dd2.

On 5b30dd2 the detector bench idled 130 ns after EN rises at 3 ns, with B within 1 % by 121 ns
at every corner (table above). With pa_ref's revision merged, whose mirrors settle in about
150 ns, the RF-off reading was still 6.8 mV at 130 ns and 0.12 mV at 250 ns at tt (detector
bench on 2cfbf42), so the bench idles 250 ns again, reads RF off over the last 10 ns of that
idle and steps the drive every 25 ns. The constant taken anew there is 23.57 dB (``make
calibrate`` on 77640cd's circuit).

Results
-------

Whole amplifier in DC test, from ``signoff sim signoff/pa.toml detector --corner C --samples 0``
on revision 5b30dd2, with the typical constant above. The error is the worst over the steps that
fall within 0 to 10 dBm at the antenna.

==============================  ======  ======  ======
Figure                          tt      slow    fast
==============================  ======  ======  ======
det_err_db (at most 2)          0.09    1.87    1.26
Own constant at 5 dBm, dB       23.28   22.00   24.32
Steps within 0 to 10 dBm        7       7       7
CPU a run, s                    235     283     254
==============================  ======  ======  ======

On the merged circuit of 77640cd, with the constant of 23.57 dB, the error is 0.06, 0.72 and
1.02 dB at tt, slow and fast (``make datasheet``), and 0.05 to 0.40 dB in eight samples at tt (the
CI run of 95f9992). The first cut read 0.25, 1.64 and 0.63 dB on the same testbench. The error is now worst at slow,
where the detector reads 1.28 dB above typical, about 0.6 dB more than before. We take the larger
share of the detector's own gate in the tap, which does not follow the MIM corner, to be the cause
(see "Window comparator"), and it was not separated in a run.

The detector alone (``signoff sim signoff/pa.toml det --corner tt --samples 0`` on 5b30dd2, the
first cut's stand-in for pa_ref) draws 398 uA from VDD against 135 uA before, most of it the four
times larger core and the 20 uA string, and 0.042 uA in power-down. Its reading settles within 2 %
in 39 ns (48 ns before), with 24 mV pp of ripple on r at 10 dBm (18.5 mV before). The power-down
bench at fast reads 1.588 uA for the whole amplifier (``pdown --corner fast`` on 5b30dd2), as
before.

In eight mismatch samples at tt (``signoff sim signoff/pa.toml detector --corner tt --samples 8``
on 5b30dd2, 2036 s of CPU for the typical run and the eight samples) the error with the typical
constant lies between 0.06 and 0.88 dB, against 2 dB. The worst is sample 4, whose own constant
is 0.85 dB above typical. Sample 4 of the edges bench has the highest VBG (12 % high), and we take
it that both testbenches draw pa_ref alike, which was not checked.

