Driver (pa_driver)
==================

Design
------

``pa_driver`` is a common-source stage with resistive shunt feedback on the 1.8 V rail. It takes
the 50 ohm source through C_in and drives the output stage's gate through C_c. An NMOS gain device
(XMN) works against a PMOS current-source load (XMP). R_F, from the drain back to the gate, sets
the input resistance R_in = R_F / (1 + A_v) and also the gate's DC level, so the drain sits at the
gain device's V_GS, about 0.95 V. The load mirrors 30 uA of IDRV from pa_ref at 1:400, and the
stage runs at about 10 mA.

======  ==================================  ========================================================
Device  Size                                Reason
======  ==================================  ========================================================
XMN     nfet_01v8, 192/0.18 um, 32 fingers  g_m near 65 mS at 10 mA, g_ds about 2 mS at every corner
XMP     pfet_01v8, 400/0.3 um, 40 fingers   load, long enough for output resistance and low leakage
XMPD    pfet_01v8, 1/0.3 um                 the mirror's 1:400 reference, fed by IDRV
XRF     res_generic_nd, 2/2.1 um            125 ohm, within 2.5 % at every corner
XCIN    MIM, 63 um square                   about 8 pF, 12 ohm at 1.7 GHz
XCC     MIM, 56 um square                   about 6.3 pF against about 1 pF of output-stage gate
XCK     MIM, 22 um square                   kicks the mirror gate on wake
======  ==================================  ========================================================

In power-down EN pulls the mirror gate to VDD, so the load is off and the gain device carries no
current. On wake the kick capacitor from the local ENB takes the mirror gate most of the way down
at once, because the reference current alone would need about 35 ns to slew the load's gate.

Gain over the corners
---------------------

The self-test reads the antenna power at a fixed test drive against a window 3 dB either side of
its centre, so the amplifier's gain at 1.7 GHz must hold over the corners. The first cut gave
21.23, 23.03 and 17.47 dB at tt, slow and fast (ac bench), a spread of 5.6 dB, and read LOW at fast.

To find where the spread came from, we split the gain at 1.8 GHz into the driver, v(G) / v(RFIN)
with RFIN the pad behind the bond wire, and the output stage with its match, v(ANT) / v(G). A copy
of the ac deck printed both ratios and the driver's operating point. We ran it at the three corners
and at single-factor corners, where one of process, temperature, passives or supply moves away from
tt and the rest stay at 1.8 and 3.3 V and 27 C. The driver gave 7.20, 8.07 and 4.64 dB at tt, slow
and fast, and the output stage 15.83, 16.46 and 14.17 dB. The driver lost its 2.6 dB at fast in
four places:

* The ff model nearly doubles g_ds of a 0.15 um nfet_01v8 at this bias (3.9 to 6.9 mS), while the
  load and R_F together present only about 10 mS. The ff process alone cost 0.75 dB.
* Poly R_F falls by 9 % at fast and rises by 10 % at slow. The feedback then pulls the gain down
  harder at fast.
* C_c's MIM follows the cap corner but the output stage's gate capacitance does not, so the C_c
  divider moved the gain by about 0.25 dB each way.
* g_m falls by 7 % at 85 C at a fixed current.

The gain device is now 0.18 um long, where its g_ds stays between 2.0 and 2.7 mS at every corner,
and 192 um wide to keep g_m. R_F is n-diffusion at 2 um width. Its process spread and its positive
temperature coefficient cancel at both slow and fast, so it stays at 122 to 125 ohm. C_c grows from
45 to 56 um square. A larger C_c would help the divider further, but it raises the gain at the
bottom of the band more than at the top. At 63 um square the ripple reached 1.84 dB at slow.

Driver gain at 1.8 GHz in dB, from the probing copy of the ac deck. The last six columns are
single-factor corners:

=============  ====  ====  ====  ====  =====  ====  ====  ========  =========
Driver         tt    slow  fast  85 C  -40 C  ff    ss    R, C low  R, C high
=============  ====  ====  ====  ====  =====  ====  ====  ========  =========
First cut      7.20  8.07  4.64  6.84  7.92   6.46  7.43  6.54      7.69
This revision  8.34  8.56  8.03  7.81  9.09   8.50  7.93  7.96      8.56
=============  ====  ====  ====  ====  =====  ====  ====  ========  =========

g_m's fall at 85 C now costs 0.53 dB, the largest drop among the driver's single factors. We did
not make IDRV rise with temperature. On an intermediate version (R_F at 4 um width), scaling the
mirror's reference diode per corner as a PTAT current would scale it lowered the spread only from
2.81 to 2.48 dB, because g_ds rises with the current too.
The driver would also run at 7.4 mA at slow, close to the 6.5 mA at which it once compressed before
the output stage. IDRV therefore stays flat, and pa_ref is unchanged.

Results
-------

Every figure below came from ``signoff sim signoff/pa.toml BENCH --corner tt,slow,fast`` with the
output stage and detector core drawn and extracted, on the revision that closed the driver. That was
before the test drive was last moved and before the self-test sequencer. The datasheet gives the
figures of later revisions.

============================================  ===============  ======  ======  ======
Row (bench)                                   Limit            tt      slow    fast
============================================  ===============  ======  ======  ======
Gain at 1.7 GHz, dB (ac)                                       22.34   23.03   20.41
Least gain, 1.2 to 2.4 GHz, dB (ac)           at least 12      21.14   21.81   19.36
Gain ripple, dB (ac)                          at most 2        1.70    1.76    1.42
S11, greatest, dB (ac), stretch               at most -8       -10.48  -9.99   -10.95
Driver loop phase margin, deg (stability)     at least 45      122.6   123.7   121.9
mu, least (stability)                         at least 1       1.0005  1.0005  1.0006
P1dB, dBm (p1db)                              at least 10      12.21   12.38   11.42
Driver's share of the 1 dB, dB (p1db)                          0.10    0.14    0.21
Quiescent current, mA (p1db)                  32.4 to 39.6     36.13   35.04   36.93
Active power, mW (p1db)                       at most 160, tt  143.95  126.77  154.35
Wake-up, ns (wakeup)                          at most 100      18.7    49.1    13.3
Power-down current, uA (pdown)                at most 5, fast  0.011   0.011   1.57
Start-up, ns (startup)                        at most 1000     110.7   117.2   109.8
M1's drain over the supply orders, V (ramps)  at most 1.8      1.27    1.07    1.39
Antenna power at the test drive, dBm (top)    3 to 9           6.92    7.59    5.04
Whole circuit does its job (top)              1                1       1       1
============================================  ===============  ======  ======  ======

The gain at 1.7 GHz now spans 2.6 dB, from 20.41 dB at fast to 23.03 dB at slow, where it spanned
5.6 dB before. Typical rose by 1.1 dB. At the top bench's test drive (-15.2 dBm available) the
antenna gets 6.9, 7.6 and 5.0 dBm at tt, slow and fast, inside the window of 3 to 9 dBm on the
drain scale (datasheet, "Modes"), and self-test reports a pass at all three corners. Lowering the
drive by about 0.3 dB would centre fast and slow on 6 dBm, each within 1.3 dB of it.

With mismatch at typical (top bench, 8 samples), samples 1 and 3 to 7 pass. Sample 2 puts 6.9 dBm
on the antenna, like the nominal run, but its detector reads 22.6 mV against 27.2 mV and the
comparator reports LOW. That is the window's spread under mismatch, not the gain. Sample 8's
transient stopped at 101 ns on a time step too small at pa_ref's ENB node, so it has no result,
although the deck printed function_ok = 1 (Design failures, "Top bench passes an aborted run").

Fast still sits 1.9 dB under typical, and about 1.65 dB of that is the output stage's own gain,
which falls with temperature and with the ff process. The driver would have to gain at fast to
make up for it, and a change of its current alone does not do that.
