Design review
=============

The plan was reviewed against the specification before any design work, by working concrete cases
through it with hand calculation. Only faults shown by a failing case were kept. The table keeps
each finding, what was done about it, and where it is covered now. Findings 9 to 13 came from the first transistor
runs of the whole amplifier and changed the plan, so they are listed the same way. Findings 14 to 19
come from the review of the plan's revision after the first cut (one reference for the IP, the
window made a copy of the reading), and findings 20 to 22 from a second reading of the plan
against the specification, whose cases were each run on the blocks as they now stand. Findings
23 to 33 come from a review of the drawn core and of the plan's revision for production, which
worked what a tester and a customer see through mismatch, resistor spread and stress.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - One ground pin for the whole chip. All output current returns through 1 nH, so
       degeneration is 1.7 to 3.0 over the band (10.9 dB gain at 2.4 GHz, 3.8 dB ripple) and the
       bounce reaches the driver's input with a loop gain of 1.5 to 3.
     - serious
     - M1's source, the CAS bypass and the VDD_PA decap sit on VSS_PA (four down-bonds,
       0.16 nH, counted in L2), and C_X returns to VDD_PA (finding 25). Everything else is on the quiet VSS. Every bench carries every bond
       wire from benches/board.spice.
     - ac and stability benches at every corner. The run with VSS_PA at 1 nH is recorded in
       "Recorded runs outside CI".
   * - 2
     - Cascode gate at VDD starves M1 at slow. With CAS at 1.62 V (ss, -40 C) M2 carries 34 mA
       only with V_X near 0.2 V, so M1 is in triode.
     - serious
     - CAS comes from VDD_PA through a cascode replica. See finding 9 for the level of V_X.
     - p1db bench prints vx_min_v. Load-pull of the unit cell at slow is recorded in
       "Output match".
   * - 3
     - Detector gain follows mobility and resistor spread. A resistor load moves the gain by
       +1.6 to +2.0 dB at -40 C and -1.3 to -1.4 dB at 85 C.
     - serious
     - Diode-connected load matched to the detector device, MIM/MIM tap, identical replica for
       VREF.
     - detector bench at every corner and with mismatch. The runs at slow and fast before the
       corners were closed are recorded in "Recorded runs outside CI".
   * - 4
     - Frame header 1010 locks falsely. A too-high frame read two bits late is a valid PASS.
     - serious
     - Header 1110, checked against every rotation of every legal frame.
     - logic bench (row logic_bench). Its decoder starts at every bit of each self-test
       session and must lock only on frame starts. The planted fault header_1010 makes the row
       miss. The top bench decodes the stream on TEST on transistors from each bit of the
       first frame (rows function and function_mismatch).
   * - 5
     - TCK running in power-down breaks 5 uA. Eleven flops at 100 MHz draw about 32 uA.
     - serious
     - TCK is gated by TEST_EN in the first cell it meets, now an AND gate ahead of the clock
       gate (finding 16), so the sequencer's ten flops see no clock outside the test modes.
     - pdown bench at fast with TCK toggling at 100 MHz (row power_down), 1.58 uA for the whole
       IP with the sequencer in.
   * - 6
     - Sequencer starts from a stale or random state, and DC test into self-test repeats an old
       sample.
     - serious
     - Reset unless in self-test, released through two TCK flops. DATA low until the first strobe,
       and every unused step returns to the wait. PA_EN stays on from DC test into self-test,
       while the sequencer waits and samples again. TEST_EN low during power-up is a rule for
       the tester ("Self-test sequencer").
     - logic bench (row logic_bench: entry from DC test and from power-down with TCK running
       and stopped, every output against the reference twice a period) and reset test (row
       logic_reset). The top bench makes the change from DC test on transistors (rows function
       and function_mismatch). Entry from power-down is not run on transistors (signoff/pending).
   * - 7
     - With every coil at Q 8 the loss tilts P1dB by 0.9 dB across the band.
     - minor
     - Only the on-chip coil is at Q 8. Board coils are 0402 parts at Q 30.
     - The all-Q 8 case is run once and recorded in "Recorded runs outside CI".
   * - 8
     - Driver swing under-budgeted. The gate needs 0.21 V peak at the PA's P1dB, not 0.14 V.
     - minor
     - PMOS current-source load instead of a resistor.
     - p1db bench prints driver_swing_v.
   * - 9
     - V_X held at 0.45 V puts M1 in triode on the upper half of the gate swing. The first cut
       compressed early and gave 9.1 dBm P1dB at typical with V_X at 0.51 V (p1db deck at tt, run
       directly in ngspice with the kit's models).
     - serious
     - M1 now runs with V_X equal to its own gate bias (about 0.95 V), set by a diode replica of
       the cascode (pa_bias). The drain still has 1.3 V of headroom below its DC level at slow, and
       the mirror of I_Q is exact because the replica and M1 see the same V_DS. No amplifier is
       left in the bias, so there is no loop to compensate.
     - p1db bench (p1db_dbm, vx_min_v) at every corner.
   * - 10
     - CAS decap returned to VSS. The drain current coupled through M2's C_gd flows out through
       the VSS bonds and back into the driver, and mu fell to 0.90 at 2.5 GHz.
     - serious
     - The CAS bypass (2 pF) sits in pa_out, next to M2, on VSS_PA.
     - stability bench at every corner.
   * - 11
     - Above 6 GHz the output network is almost lossless seen from the antenna, and mu dipped to
       0.997 near 9 GHz (same run).
     - minor
     - C_X has a resistor in series that damps the drain at high frequency. Once the stage was
       drawn it brought more than C1 on its own, so C_X is now a 0.07 pF damper with 100 ohm.
     - stability bench at every corner (row stability).
   * - 12
     - Without its clamp CAS floats up to VDD_PA in power-down and M1's drain reaches 2.7 V,
       above its 1.8 V rating. Power-down current hardly moves, since M1's gate is still clamped
       (pdown deck at tt, slow and fast without the clamp, run directly in ngspice).
     - serious
     - CAS held low in power-down, first by a clamp to VSS, now by a thick PMOS that parks it near
       its own V_T (finding 22). The pdown bench checks V_X in power-down.
     - pdown bench (row pdown_vx), ramps bench (row supply_order_vx).
   * - 13
     - A transmission gate puts the tester's 10 pF on VDET in DC test mode. VDET's 15 kohm then
       settles in about 150 ns and the comparator, which reads VDET at the same time, decided
       wrongly at typical (top bench, ``signoff sim signoff/pa.toml top --corner tt``).
     - serious
     - A unity-gain buffer in pa_testmux drives TEST, enabled only in DC test mode. Its loop has a
       phase-margin row of its own.
     - top bench (function rows), mux bench (test_buffer_loop row).
   * - 14
     - A one-sided DC step on a replica does not read like an RF swing. A step dV adds
       K (V_ov dV + dV^2 / 2) of current, an RF swing of V peak adds K V^2 / 4, so at 0.1 V of
       overdrive the window sat 4 to 6 dB high and the 6 dBm test drive read LOW.
     - serious
     - Each window edge is a pair of half-width replicas at bias + dV and bias - dV with their
       drains joined, so the V_ov term cancels. dV is a resistor ratio of the bandgap voltage.
     - window bench (rows window_low and window_high, edges in dBm on the drain scale at every
       corner), top bench 6 dB high must read HIGH.
   * - 15
     - V_BE / R does not fit 1.62 V at -40 C. V_EB is 0.84 V at ss and the usual self-biased loop
       needs 1.89 V.
     - serious
     - pa_ref is a current-mode bandgap whose amplifier compares taps of split emitter resistors
       near 0.45 V, with low-threshold PMOS mirrors.
     - ref bench at slow (rows ref_start, ref_loop), and at the crossings ("Recorded runs outside CI").
   * - 16
     - The kit's clock-gate cell draws 1.6 to 2.7 uA from its clock pin with TCK at 100 MHz and its
       gate closed, 1.6 uA of the first cut's 4.15 uA at fast.
     - serious
     - TCK first meets a two-input AND gate with TEST_EN, then the clock-gate cell.
     - pdown bench at fast with TCK running (row power_down).
   * - 17
     - pa_ref adds its settling in series with the bias and CAS, and the first cut's chain already
       took 46.5 ns at slow.
     - minor
     - The bias's mirror gates are kicked from ENB through small capacitors, CAS is parked near a
       thick V_T instead of ground, and pa_ref must settle in 30 ns.
     - wakeup row at every corner and at the crossings, ref_wake row.
   * - 18
     - A start-up that only prevents the zero-current state is not enough for a current-mode
       bandgap. Below the PNPs' turn-on both branches are equal resistors, so an amplifier offset
       of the wrong sign lets the core fall back and the start-up fire again.
     - serious
     - The start-up stays engaged until the PNP branch itself carries current (a comparator against
       a spare PNP at one eighth of the current).
     - ref bench on EN toggles and supply ramps (rows ref_start at every corner and
       ref_start_mismatch in 8 samples).
   * - 19
     - A flat bias current brings K back into the detector as K^1/2 (+1.0 dB at fast-cold, -0.8 dB
       at slow-hot), on top of about 1 dB of departure from square law.
     - serious
     - The detector's overdrive is held by a loop that forces the V_GS difference of a 1:m pair to
       a fraction of the bandgap voltage.
     - detector bench at every corner and in 8 samples (detector_error rows), det bench at the
       crossings.
   * - 20
     - The window's upper edge might never be exercised. If the top bench only drove the test level,
       RF off and 10 dB low, a HIGH comparator stuck at 0 would still give correct frames.
     - serious
     - Already handled in the first cut, whose top bench also drives 6 dB high and requires HIGH.
       The window runs from 3 to 9 dBm on the drain scale (datasheet, "Modes"), around the test
       drive and below the P1dB of at least 10.5 dBm at every corner.
     - top bench (function rows), window bench (row window_high).
   * - 21
     - The CAS decap returned to VSS closes a Colpitts loop through 0.46 nH near 13 GHz, which mu at
       the outer ports does not show.
     - serious
     - Already handled in the first cut (the CAS bypass sits in pa_out on VSS_PA, finding 10). The
       bypass now has about 4 ohm in series, and the driving-point impedance at CAS and at M1's
       drain is checked up to 20 GHz.
     - stability bench (rows cascode_gate_damping and cascode_source_damping).
   * - 22
     - M1's drain could rise above its 1.8 V rating with VDD_PA up and VDD absent, since the
       clamps need VDD. The first cut showed it creeping to 2.32 V within 1 s at typical.
     - serious
     - The cascode replica's lower device is diode-connected, which gives CAS a path to ground
       whenever the stack carries no current, and a thick PMOS parks CAS near its own V_T while EN
       is low, which it also is without VDD.
     - ramps bench (row supply_order_vx: the operating point with VDD absent, VDD_PA first, VDD
       first, both down and up, EN toggles), pdown bench (row pdown_vx).
   * - 23
     - pa_ref's mismatch sets I_Q. IBIAS ran 16.4 to 23.6 uA over eight seeds at tt and VBG 0.553
       to 0.652 V, and I_Q is 1800 IBIAS, so I_Q ran 29.6 to 42.6 mA (about 9.7 dBm of P1dB at
       fast for the low samples, about 165 mW at tt for the high ones).
     - serious
     - pa_ref's PMOS units are 4/1.5 um in triode under their cascodes, loop 2's sinks 16/4 um,
       and pa_bias's reference mirror runs at L 1 um. IDRV and IDET still miss 6 % by about
       0.05 uA in one sample each (signoff/pending).
     - bias bench in 8 samples (rows quiescent_current_mismatch, vbg_mismatch, idrv_mismatch,
       idet_mismatch), ref bench in 8 samples (ref_start_mismatch, ref_loop_mismatch), model's
       block runs in 8 samples (p1db_mismatch at fast, active_power_mismatch at tt).
   * - 24
     - The window's low edge is set by mismatch. In 8 samples it lay anywhere from 1.2 to 5.0 dBm,
       because the 2/2 um window copies and the 4/2 um detector sat in separate groups, and at
       fast the test drive sat 1.33 dB above the low edge.
     - serious
     - The detector, its replica and all four window copies share one mirror-symmetric row of 36
       fingers with dummies, at four times the matched area. One drive level can sit at most about
       1.2 dB inside the binding edges, because the gain moves 2.5 dB between slow and fast
       ("Envelope detector"), and the drive is centred there.
     - edges bench in 8 samples (rows window_low_spread and window_high_spread), window bench at
       every corner (window_low, window_high), top and entry benches at every corner.
   * - 25
     - MIMs on the drain past their rating. C_X ran from D to VSS_PA and the tap's upper MIM from D
       to the detector gate, with D at 3.2 to 3.6 V DC. Into a VSWR 3:1 antenna at 0 dBm and fast
       the drain reached 6.04 V and X 1.95 V.
     - serious
     - C_X returns to VDD_PA, the tap is two MIMs in series with a resistor holding their middle
       at D's DC, and the cascode replica runs at about half of M2's current density, which holds X
       lower while the drain swings high. The gate replica's current was raised to keep I_Q.
     - ruggedness bench at fast (rows rugged_vx, rugged_mim, rugged_m2_vds, rugged_m2_vgs), p1db
       bench at every corner (p1db_mim).
   * - 26
     - The X riser of each slice carried 3.6 mA through 1.4 um of met2, 2.57 mA/um against the
       2.8 mA/um at 90 C of the kit's technology LEF.
     - serious
     - X's plate, riser and band are on met2 and met3, and every strap and via array carries at
       most half its rating at the top of the I_Q row.
     - strap and via table in "Layout", from the script's widths and the GDS's cut counts.
   * - 27
     - Stability evidence is thin at the top of the sweep. mu is least at the sweep's last point
       (1.0005 at 20 GHz), and the driver's loop margin is taken on a copy with ideal supplies.
     - minor
     - The sweep runs on to 40 GHz, and the driver's copy takes its supplies and grounds through
       the package's bond wires and the chip's decaps.
     - stability bench (rows stability, stability_wide and driver_loop).
   * - 28
     - The VSS_PA strap is not extracted. It was about 1.4 ohm end to end with one port, so the far
       slices' sources sat up to 26 mV high.
     - serious
     - The strap is met1 to met5 and picked up at both ends and the middle, 0.16 ohm end to end by
       the kit's sheet resistances. The bias replicas take their ground from the middle pickup.
     - "Layout" (strap resistance by hand), drain_current row of the drawn stage.
   * - 29
     - The detector bench read on a wake transient. The kick landed B 0.3 to 0.6 V high and B
       recovered over 100 to 200 ns, and an entry into self-test from power-down at slow read
       40.5 mV at 250 ns falling to 32.9 mV at 580 ns.
     - serious
     - The detector's mirror gates rest low, its string runs at 20 uA and the kick on B is resized.
       B still needs more than 100 ns at slow and fast (signoff/pending), inside the sequencer's
       160 ns wait.
     - edges bench (row detector_wake), detector bench reading after 250 ns, entry deck at every
       corner (row selftest_entry).
   * - 30
     - The DC-test reading has no reference on TEST. TEST carries VDET alone, which follows VDD
       about one to one, while the detector row is computed from VREF - VDET inside the chip.
     - minor
     - The tester's reading is the change of TEST between RF off and RF on at the same VDD, and
       the datasheet states how still VDD must hold between the two readings.
     - top bench (TEST's change must follow VDET's within 1 mV), datasheet.
   * - 31
     - A temperature share cannot cure resistor spread. Crossing pairs at one temperature differ
       only in their resistors (I_Q 36.93 against 29.69 mA at 85 C), and RA was n-diffusion
       0.42 um wide, whose width the kit's corners move by 0.048 um.
     - serious
     - RA is mostly 3 um wide n-diffusion, the kit's resistor with the least sheet spread, and RB
       is 2.85 um wide poly. P1dB is at least 10 dBm at every corner, and at every crossing of
       the ranges with each device corner's own passives. With the resistors high against fast
       devices at 85 C it is 8.8 to 10.0 dBm (make crossings on 435b589), where the quiescent
       row at fast caps I_Q (signoff/pending).
     - p1db bench at the corners (p1db, quiescent_current) and at the crossings ("Recorded runs
       outside CI").
   * - 32
     - The new rows overrun CI. Samples on the long benches, entry from power-down inside the top
       deck and every power code at every corner would add about 9,000 s of CPU to about 10,200 s.
     - serious
     - Samples come from short benches (bias, edges) and the model's block runs, entry from
       power-down has a deck of its own, and the top bench starts in DC test at its operating point
       and runs 700 ns at 50 ps steps.
     - CI time and each bench's CPU seconds in the README, from a clean clone.
   * - 33
     - pa_ref's amplifier offset is outside the 4 % target. The 32/1 um low-VT input pair gives
       about 2 mV, which the taps turn into about 2.3 % of core current (one sigma).
     - minor
     - Loop 1's inputs are 96/2 um, and the target is 6 %.
     - bias bench in 8 samples (rows vbg_mismatch, idrv_mismatch, idet_mismatch), ref bench in 8
       samples (ref_loop_mismatch).
   * - 34
     - P1dB 9.87 dBm, 1.2 GHz, slow_hot (p1db_band, 8e97238).
     - minor
     - CAS raised at low VDD_PA (1 um mirror, narrower M2B), so M1 stays saturated longer at the
       current peak.
     - p1db_band and p1db_band_ranges rows, signoff/crossings.toml.
