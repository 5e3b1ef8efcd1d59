Design failures
===============

Each entry is a failure met while building the first cut, with its cause and what was done. The
figures come from single-corner bench runs (``signoff sim signoff/pa.toml BENCH --corner C``, or
the same deck run directly in ngspice with the kit's models where the entry says so).

Output stage and bias
---------------------

V_X at 0.45 V compresses M1 early
   The plan held M1's drain at 0.45 V. With the gate swinging 0.17 V at compression, M1's overdrive
   passed its V_DS and M1 left saturation. P1dB was 9.1 dBm at typical with V_X at 0.51 V (p1db
   bench, tt). Fix: V_X now equals M1's gate bias, about 0.95 V, through a diode replica of the
   cascode. P1dB rose to 10.6 dBm and the drain still has 1.3 V of headroom at slow.

CAS loop amplifier lost its tail current
   A PMOS-input OTA compared the replica's V_X with 0.6 V and drove CAS. At a 0.6 V input the pair's
   source sat at 1.6 V and the tail PMOS had 0.2 V left, so the loop did not regulate (V_X 0.80 V
   against 0.62 V). The self-cascode replica under it also put its cascode in triode. Fix: the
   cascode replica described above, which needs no amplifier.

CAS decap returned to VSS
   The 2 pF on CAS went to VSS in pa_bias. Drain current coupled through M2's C_gd then returned
   through the two VSS down-bonds, which the driver shares, and mu fell to 0.90 at 2.5 GHz
   (stability bench, tt). With VSS ideal mu was 1.0005. Fix: the CAS bypass sits in pa_out on
   VSS_PA.

mu just under 1 near 9 GHz
   Seen from the antenna the output network is almost lossless above 6 GHz, and mu was 0.997 at
   8.9 GHz. Fix: 40 ohm in series with C_X, which damps the drain at high frequency and costs
   0.05 dB in band. mu is now 1.0006, least at 20 GHz.

I_Q falls at slow
   The reference current is VDD less a PMOS V_SG across a resistor. At slow (1.62 V, ss, -40 C,
   resistors high) it falls by 44 %, the idle power drops to 58 mW and P1dB to 5.3 dBm (p1db bench,
   slow, run directly in ngspice with the kit's models). A threshold-referenced source (current = V_GS / R)
   was tried and did not fit in 1.62 V: its PMOS mirror needed 1.2 V of V_SG, which left MR1 in
   triode and the loop at a false operating point. It was reverted. The P1dB row at slow stays
   open in signoff/pending.

Pull-down length out of the model bins
   An nfet_01v8 of L 30 um has no model ("could not find a valid modelname"). The pin pull-downs
   use L 8 um. In the test mux, 0.42/20 um failed the model check at slow and 0.5/20 um stalled the
   transient at fast, so its pull-down uses three 0.42/15 um devices in series.

Benches
-------

A tight relative tolerance stalled the power-down bench
   With ``reltol=1e-4`` in the configuration's [spice] options, the pdown bench at fast had not
   finished after 400 s on one thread (more than 20 minutes inside signoff), against 34 s with the
   simulator's default. The option was dropped.

Window bench too slow
   The first window bench ramped at 0.1 dB a strobe with a 5 ps step and ran for 10 minutes at tt.
   It now ramps at 0.2 dB a strobe with a 10 ps step and takes each edge as the mean of the level
   going up and coming down, so the 0.24 dB of lag cancels. It runs in 2.5 minutes, and the edges
   moved by 0.1 dB.

P1dB steps started before the stage was awake
   With 20 ns of idle the first steps fell inside the wake-up, and the first step read 0 dB gain.
   The deck now idles 60 ns.

Start-up current included the board decoupling
   The supply source also charges the board's 101 nF, 0.33 A during a 1 us ramp. The startup bench
   now reads the current in the VDD_PA bond wires.

The tester load disturbed VDET in DC test mode
   Through the transmission gate the tester's 10 pF hung on VDET, whose output impedance is about
   15 kohm. VDET then drifted for hundreds of nanoseconds and the comparator decided wrongly
   (function_ok 0 at typical, readings off by up to 0.4 V). With the gate removed the bench passed.
   Fix: a unity-gain buffer in pa_testmux drives TEST.

The high case of the top bench sat on the HIGH threshold
   The test drive (-15 dBm available) read 37 mV at typical, under the 48 mV centre of the
   comparator's window, because the gain is 20.4 dB rather than 21 and the detector compresses.
   The 6 dB high case then read 90 to 103 mV against the 96 mV threshold, and three of the eight
   mismatch samples missed HIGH (top bench, tt, 8 samples). Fix: the test drive is now the level
   that reads 48 mV at typical (-13.8 dBm available, 6.5 dBm out), which centres the window, and
   all eight samples pass.

Match and detector
------------------

Load-pull optimum overstressed the drain
   The load that maximizes P1dB of the unit cell (about 600 ohm) swings the drain to 5.5 V, over the
   4.6 V limit. Below 600 ohm the cell is limited by current, so P1dB keeps rising with the load.
   Fix: the match is sized at the largest load that keeps the drain under 4.6 V (343 ohm for a
   slice, 34 ohm for the stage), close to the planned 32 ohm.

Detector error at slow
   The detector's bias current comes from VDD through a resistor. It is 26 % low at slow and 30 %
   high at fast, and the reading follows the overdrive, so the error with the typical constant
   reached 1.99 dB at slow (det bench, detector alone). An lvt threshold reference stopped the
   simulator at ss ("Pclm not positive" for w 4, l 1) and was dropped. Fix: the overdrive is now
   held by a loop on a resistor ratio of VBG (doc/detector.rst), and the error with the typical
   constant is 0.90 dB at slow and 0.85 dB at fast (det bench).

Detector offset under mismatch
   The detector and replica devices were 2/1 um, so their mismatch left up to 14 mV of reading
   with RF off (top bench, tt, 8 samples). Fix: every matched device is now 4/2 um (two 2/2
   fingers), and the RF-off reading is at most 2.9 mV in 8 samples (det bench, tt).

Normal-VT IDET mirror out of headroom
   A normal-VT PMOS diode of 32/4 um carrying IDET put the pin at 0.30 V at slow, under the 0.4 V
   that pa_ref's sink needs (a private deck, slow). Fix: low-VT PMOS, which put it at 0.73 V (det
   bench, slow).

Tap too strong
   With a tap ratio of 0.40 the gate swing at 10 dBm was 1.4 times the overdrive, the gate was cut
   off for part of each cycle, and the law error reached 1.2 dB at tt (det bench). Fix: tap ratio
   0.32.

Gate bias too slow
   The gate took its bias through 100 kohm. Its capacitance is nonlinear, so each change of RF
   level moved the gate's mean by up to 2 mV, which then relaxed with a 20 ns time constant and
   read as signal. The reading at 0 dBm came out 16 % higher than after the fix, and the law
   error was 1.07 dB against 0.85 dB (det bench, tt). Fix: 15 kohm, with 0.5 pF on B so that the RF which
   comes back through the resistor does not reach the replica.

Detector output slowed by the comparator's filters
   With the comparator's kickback filters as load (four times 20 kohm and 50 fF on each output),
   VDET settles within 2 % in 15 ns at tt against the plan's 10 ns (det bench). Taking the
   capacitors out or shrinking them brings the kickback offsets back (see Comparator below), and
   smaller drain capacitors did not help because the filters dominate. Open, accepted: self-test
   decides a steady level.

Comparator
----------

Thresholds move with the corner
   Each threshold was a resistor string carrying a current set by VDD less V_GS across a resistor,
   so it was -18 % at slow and +19 % at fast (cmp bench). Fix: the thresholds are now the
   detector's own copies in pa_det, driven to the window edges by a resistor ratio of VBG.

Kickback offset from unequal inputs
   With the window outputs in place of the threshold strings, VDET fed two latches and VLO and VHI
   one each, and the latches' common-mode kickback turned into 5 to 6 mV of offset. LOW changed at
   14.5 mV instead of 20 mV and HIGH below 54 mV instead of 60 mV (cmp bench, tt). Fix: a dummy
   latch on VLO and VHI, so that each output drives two latch inputs. The edges then read 20.0 and
   60.0 mV.

Kickback offset from the test mux's load
   With 20 kohm and no capacitor before each latch input, the 20 fF that stands for the test mux
   and its wire on VDET moved the low window edge by 1.0 dB (a copy of the window bench, tt).
   Fix: 50 fF at every latch input, after which it moves the edge by under 0.01 dB.

Power-down leakage at fast
   With three latches the comparator drew 1.22 uA in power-down at fast (cmp bench), and an
   operating point in power-down put 0.25 uA in the detector's header. The kit's PMOS at 0.15 um leaks about 50 nA per um at ff and 85 C, against
   about 5 pA at 0.25 um. Fix: every normal-VT PMOS that is off in power-down is 0.25 um long, and
   the low-VT mirrors in the detector sit behind their own supply switch. The two blocks now draw
   0.10 uA together (det and cmp benches, fast).

Window misread under mismatch
   In eight mismatch samples the low edge spreads from 0.6 to 6.1 dBm and the high edge from
   7.0 to 10.4 dBm over tt and the two crossings, against 3 and 9 dBm. At the slow-hot crossing
   one sample read the 6 dBm test drive as HIGH and at the fast-cold crossing another read it as
   LOW (window bench with --samples 8). The low edge reads only 12.6 mV, against about 4 to 5 mV
   of latch offset. Open (doc/comparator.rst).

Slow decision after the leakage fix
   With every PMOS of the latch at 0.25 um the decision took 5.9 ns at slow and the hysteresis
   at VDD - 0.7 V reached 4.1 mV (cmp bench, slow). Fix: the cross-coupled PMOS, whose sources
   are held at VSS in power-down, are back at 0.15 um, and the tail and the clock buffer's PMOS
   are twice as wide. The decision then took 4.4 ns and the hysteresis 0.3 mV.

Latch hysteresis and kickback
   The SR latch loaded the StrongARM outputs unequally depending on its state, which gave several
   millivolts of hysteresis. Equal buffers now sit in front of it. Kickback first pulled VDET by
   70 mV at each strobe. A matched copy of the threshold string on the VDET side and 0.1 pF on every
   latch input fixed it.

NMOS latch inputs at 0.6 V common mode
   NMOS inputs did not decide at the detector's slow common mode. The latches use low-threshold
   PMOS inputs.

Test-pin buffer
   A normal-threshold PMOS mirror had no headroom at slow (V_T about 1.1 V), so the mirror
   devices are low-threshold under normal-threshold cascodes. The bias came up too slowly after
   ASEL, so its reference current was raised to 34 uA. Reference switches of 0.15 um leaked 0.1 uA
   each at fast and are now 0.5 um long. In self-test the data driver's edges kicked VDET through
   the input pair, which a feedback switch now stops. An input RC filter cut the phase margin to
   71 deg and was dropped. These were all seen in the mux bench (doc/testmux.rst).

Logic
-----

Clock gate in power-down
   The kit's clock-gate cell draws 1.59 uA at fast with TCK running at 100 MHz and TEST_EN low,
   because its own clock inverters toggle. The whole IP still meets 5 uA (pdown bench, fast), but
   the logic's share of the budget was 1.0 uA.
