Envelope detector (pa_det)
==========================

Design
------

The detector reads the output stage's drain through a capacitive tap. A series
MIM capacitor from D and a shunt MIM capacitor to VSS put about 0.48 of the
drain swing on the gate of an NMOS in square law, so the gate sees 0.13 V peak
at 0 dBm antenna power and 0.40 V peak at 10 dBm. The tap loads D with about
42 fF. The gate's DC level comes from a diode-connected copy of the detector
device at about 20 uA, fed through 100 kohm of res_high_po, so the detector runs
at the diode's overdrive whatever the RF level.

The detector's drain current rises with the square of the gate swing. A
capacitor on its drain averages it, and a diode-connected NMOS of the same size
turns the average into VDET, which falls as the power rises. An identical
replica (same devices, same bias, a dummy tap to VSS in place of D) gives VREF.
The reading is r = VREF - VDET, and the tester takes it as the difference of a
reading with RF on and one with RF off, so static offsets between the two
halves drop out.

For a device in strong inversion at overdrive V_ov and a gate swing of V_pk
peak, the average current rises by a fraction V_pk^2 / (2 V_ov^2). The matched
diode load turns that into

    r = V_pk^2 / (4 V_ov)

for small readings. The device constant K cancels between detector and load, so
r does not follow mobility or any resistor directly. It still follows V_ov,
which is set by the bias current. At 20 uA the devices sit in moderate
inversion, and in a bias sweep of an early sizing r fell as about I^-0.4.

Both loads sit on one header PMOS and have their bodies tied to their sources.
The body tie needs an isolated p-well (deep n-well) for the two loads. In an
early sizing the tie raised the slow-corner common mode by 0.13 V, which keeps
it above the comparator's 0.6 V floor. The detector and
replica devices are drawn later as ABBA with dummies, and the two taps side by
side.

Each drain node has about 170 fF of MIM, followed by 14 kohm and 50 fF, which
settles a reading within 8.2 ns (2 % of the reading, cycle by cycle) and leaves
under 7 mV peak-to-peak of 1.7 GHz ripple on r at 10 dBm.

With EN low the bias switch and the header are off, the bias node and both
outputs are pulled to VSS, and the detector gate falls to VSS through its bias
resistor.

Ports
-----

=====  =========  ===============================================
Port   Direction  Use
=====  =========  ===============================================
D      in         output stage drain, DC at VDD_PA
EN     in         1.8 V logic, high enables
VDET   out        detector output, falls as power rises
VREF   out        replica output
VDD    supply     1.8 V
VSS    ground
=====  =========  ===============================================

Calibration
-----------

The estimate of antenna power is P = 10 log10(r / 1 V) + K_CAL_DB. K_CAL_DB is
the typical constant at 5 dBm, held in ``pa/detector_cal.py``, which
``python3 -m pa.detector --calibrate`` writes. Without ``--data`` it runs
``signoff sim signoff/pa.toml detector --corner tt`` and reads that run's
``detector.dat``. The committed constant, 19.80 dB, comes from the detector bench on the whole
amplifier at typical (``make calibrate``).

The detector bench on the whole amplifier runs in DC test mode with 150 ns of
RF off and eight 25 ns steps from -22 to -8 dBm available input. The post script
takes each step's antenna power from the fundamental over the last 10 ns of
whole cycles, and the reading as the mean of VREF - VDET over the same cycles
less the RF-off mean. det_err_db is the worst error over the steps between 0 and
10 dBm (at least five, or the script fails), and det_k_db is the run's own
constant at 5 dBm.

Results
-------

Detector alone, drain driven through 32 ohm, made by
``signoff sim signoff/pa.toml det --corner CORNER``. The error columns come from
``python3 -m pa.detector --data <run folder>/detector.dat --idle 40e-9 --steps 7``,
with the constant of the detector-alone typical run (19.27 dB), which the
whole-amplifier constant (19.80 dB) has since replaced. They leave out the tap
network's spread on the whole amplifier and mismatch.

========================  ==============  ==============  ==============
Figure                    tt              slow            fast
========================  ==============  ==============  ==============
r at 0 dBm, mV            13.4            18.7            9.7
r at 6 dBm, mV            46.1            61.2            34.0
r at 10 dBm, mV           99.8            119.5           79.8
Law error, own K, dB      0.74            1.28            0.50
Error, typical K, dB      0.74            1.99            1.71
Common mode, RF off, V    0.90            0.73            1.06
VDET at 10 dBm, V         0.79            0.59            0.97
Gate range, V             0.46 to 1.26    0.45 to 1.26    0.48 to 1.27
Settling, ns              8.2             8.2             8.2
Ripple on r, mV pp        4.9             3.8             6.7
VDD current, uA           56.9            42.4            74.0
Power-down current, uA    not read        not read        0.18
========================  ==============  ==============  ==============

The reading is compressive: against its own 5 dBm constant it reads 0.55 dB
high at 0 dBm and 0.74 dB low at 10 dBm at typical. The diode load's square
root and the clipping of the gate swing near the top of the range both compress.

Known problems
--------------

On the whole amplifier (detector bench, ``signoff run signoff/pa.toml``) the worst error with the
19.80 dB constant is 0.56 dB at tt, 1.96 dB at slow and 1.53 dB at fast, and 0.65 dB over eight
mismatch samples at tt. The detector-alone figures below say where the slow error comes from.

The slow corner reads 1.99 dB high at 0 dBm with the typical constant, which
leaves no margin against the specification's 2 dB. The bias current comes from
VDD through res_high_po, so it falls by 26 % at slow and rises by 30 % at fast.
That adds to the detector's own drift at a fixed current, which was +0.5 to
+0.7 dB at slow and -0.4 dB at fast in decks run directly in ngspice with an ideal bias
current. A bias current that rises at slow, such as a
threshold-referenced source, would take out most of it.

VDET at 10 dBm falls to 0.59 V at slow, just under the comparator's 0.6 V
floor.
