Envelope detector (pa_det)
==========================

Design
------

The detector reads the output stage's drain through a capacitive tap. A series MIM capacitor
from D and a shunt MIM capacitor to VSS put 0.32 of the drain swing on the gate of an NMOS in
square law, so the gate sees 85 mV peak at 0 dBm antenna power and 0.27 V peak at 10 dBm. The
tap loads D with 45 fF. The gate takes its DC level from the bias node B through 15 kohm. We
first had 100 kohm there, but the gate's capacitance is nonlinear, so after every change of RF
level the gate's mean moved by a few millivolts and came back with a 20 ns time constant (see
"Design failures"). B carries a 0.5 pF bypass, so the RF that comes back through the gate
resistor does not reach the replica.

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
loop instead. Ma (one finger) has its gate on B, Mb (four fingers) is diode-connected at GB, and
a PMOS mirror makes their currents equal. In square law that forces

    V_ov = (B - GB) sqrt(m) / (sqrt(m) - 1) = 2 (B - GB)    for m = 4

and B - GB is a resistor drop carrying a copy of IDET, that is a resistor ratio of VBG. Every
finger whose gate sits at B (detector, replica, Ma) then runs at that overdrive whatever K does.
The loop gain around Ma, the mirror and Mb is 1/sqrt(m) in strong inversion and well above 1 in
weak inversion, so the loop has one operating point, and the 0.5 uA that the string leaves in Mb
(below) starts it.

The forced difference is 122 mV. In operating-point runs of the detector alone (a private deck
with the det bench's stand-in for pa_ref) V_ov, taken as 2 I / g_m of the detector, came out at
0.256 V at tt, 0.240 V at slow and 0.267 V at fast, so it stays within -6 % and +4 % of typical.
A flat 13.8 uA in the same device moved it by -14 % and +11 %. Mb sits in moderate inversion,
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

IDET (10 uA, VBG / R_REF) enters a low-VT PMOS diode. Low VT keeps the pin at 0.73 V at slow,
above the 0.4 V that pa_ref needs. Two 1:2 copies give 5 uA each. One feeds the top of a single
res_high_po string, and the other, through an NMOS mirror, sinks 0.9 of it at the bottom. From the
top, the string's taps are (at tt, B from an operating point and the steps from the resistor
ratios):

====  =========  ================================================
Tap   At tt      Use
====  =========  ================================================
HP    B + 157 mV  gate of the high edge's upper copy
LP    B + 78 mV   gate of the low edge's upper copy
B     0.806 V     detector and replica bias, gate of Ma
LM    B - 78 mV   gate of the low edge's lower copy
GB    B - 122 mV  Mb, the loop's four-finger device
HM    B - 157 mV  gate of the high edge's lower copy
====  =========  ================================================

Only gates hang on the taps above GB, so one current flows through all of them and B + dV and
B - dV are equal to resistor matching. The piece below GB carries 0.9 of that current, which its
length makes up for. The tenth left over runs into Mb, so the loop never rests at zero current.
Every step is a resistor ratio of VBG. The mirrors' channel-length modulation still moves the
steps by -1.6 % at slow and +1.1 % at fast (same operating-point runs).

Each window edge is a pair of half-width copies of the detector (one 2/2 finger each) with gates
at B + dV and B - dV and drains joined into a load like the detector's, with the same filter. The
pair draws K/2 (V_ov^2 + dV^2) in a detector's width, and the detector draws K/2 (V_ov^2 +
V_pk^2 / 2), so the pair's output equals VDET at V_pk = sqrt(2) dV whatever K and V_ov are. The
linear term K V_ov dV cancels within the pair, which is why a single step can't be used. The
outputs VLO and VHI are compared with VDET in pa_cmp. dV is 78 mV for the low edge (3 dBm) and
157 mV for the high edge (9 dBm), a little under sqrt(2) apart in amplitude because the detector
compresses near 9 dBm. The first values, 84 and 165 mV, put the edges at 3.70 and 9.50 dBm on the
drawn core (window bench, tt), where the reading at the test drive was 23.0 mV against the
24.7 mV of the earlier window table, so both taps were brought in by the resistor lengths.

The window copies live in pa_det because they hang on the same string as B, so B + dV and B - dV
are exact to resistor matching. Taken to pa_cmp they would need a second string whose midpoint
had to equal B. They also share the loads' header, so a header drop moves VDET, VLO and VHI
together, and they are copies of the detector device, so they belong in its matched array. pa_cmp
stays a plain comparator and needs neither VBG nor ICMP.

Filters and power-down
----------------------

Each drain node has 77 fF of MIM and the load's own gate capacitance, then 6 kohm and 46 fF. VDET
then drives two of the comparator's kickback filters, 20 kohm and 50 fF before each
preamplifier input, whose gate adds about 0.3 pF. With that load the reading settles within 2 %
in 48 ns at tt (det bench, whose steps are now 60 ns long). With the bare latches' gates it was
15 ns, and with only 20 fF on the outputs 7.1 ns, against the 10 ns that the plan budgets. The
comparator's input capacitance is what we trade for its offset and kickback
("Window comparator").

With EN low the mirrors' supply switch, the header and the IDET diode are off, B is pulled to VSS
and all four outputs are held low. The low-VT mirrors sit behind their own supply switch, since
with only their gates pulled up they leak at ff and 85 C.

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
tap, detector and replica, the window copies, their loads and filters; "Layout of the output stage").
``pa_det`` (spice/pa_det.spice) wraps it with the mirrors, the loop, the string, the wake kick on
B and the switches, which stay schematic. Because pa_det is a level above a drawn cell, it is not
a cell of the library and the benches include its file.

Calibration
-----------

The estimate of antenna power is P = 10 log10(r / 1 V) + K_CAL_DB, with K_CAL_DB the typical
constant at 5 dBm, held in ``pa/detector_cal.py`` (``make calibrate``). The committed constant,
19.80 dB, belongs to the first cut's detector. The new detector reads 19.8 mV at 5 dBm in the det
bench at tt, which would put the constant near 22 dB, so it must be regenerated from the whole
amplifier once pa_top carries the new ports.

Results
-------

Detector alone, drain driven through 32 ohm, from ``signoff sim signoff/pa.toml det --corner C``
(the crossings with ``--corner slow --at temp=85`` and ``--corner fast --at vdd=1.62 --at
temp=-40``). The error column takes the typical run's own reading at 5 dBm as the one-point
constant and gives the worst error over 0, 2, 4, 5, 6, 8 and 10 dBm. It leaves out the tap
network's spread on the whole amplifier.

=========================  ======  ======  ======  ========  ========
Figure                     tt      slow    fast    slow hot  fast cold
=========================  ======  ======  ======  ========  ========
r at 0 dBm, mV             6.49    7.72    5.69    7.50      6.23
r at 6 dBm, mV             24.9    28.6    22.0    28.1      23.4
r at 10 dBm, mV            58.0    65.3    51.6    62.4      55.0
r at 6 dBm against tt, dB  0       +0.61   -0.54   +0.53     -0.26
Law error, own K, dB       0.34    0.46    0.31    0.57      0.33
Error, typical K, dB       0.34    0.90    0.85    0.77      0.57
VDET, RF off, V            0.97    0.72    1.20    0.83      0.74
VDET at 10 dBm, V          0.91    0.65    1.15    0.76      0.69
Settling, ns               15.3    14.7    15.9    17.6      12.9
Ripple on r, mV pp         18.5    16.2    22.3    13.8      26.9
VDD current, uA            99.7    111.2   96.2    76.0      132.5
Power-down current, uA     0.045   0.002   0.085   0.059     0.013
=========================  ======  ======  ======  ========  ========

The table is from the first taps and the latches' load. On revision 265a61c only the typical run
was repeated, with the preamplifiers' load and 60 ns steps: r at 6 dBm 23.5 mV, law error with
its own constant 0.49 dB, settling 47.6 ns, VDD current 135 uA and 0.041 uA in power-down (det
bench, tt). VDET - VLO and VDET - VHI with RF off are 11.5 and 43.7 mV there.

The reading at 6 dBm stays within 0.61 dB of typical at every corner and crossing, against 1 dB.
The error with the typical constant is worst at slow (0.90 dB, reading high at 0 dBm), against
the specification's 2 dB.

In eight mismatch samples at tt (``signoff sim signoff/pa.toml det --corner tt --samples 8``) the
error with the typical constant is at most 0.43 dB, the reading at 6 dBm moves by at most
0.25 dB, and VREF - VDET with RF off is at most 2.9 mV (the first cut's 2/1 um devices left up to
14 mV).

The window edges, with pa_cmp, are in "Window comparator".
