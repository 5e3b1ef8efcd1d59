Design review
=============

The plan was reviewed against the specification before any design work, by working concrete cases
through it with hand calculation. Only faults shown by a failing case were kept. The table keeps
each finding, what was done about it, and where it is covered now. Findings 9 to 13 came from the first transistor
runs of the whole amplifier and changed the plan, so they are listed the same way.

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
     - M1's source, C_X, the CAS bypass and the VDD_PA decap sit on VSS_PA (four down-bonds,
       0.16 nH, counted in L2). Everything else is on the quiet VSS. Every bench carries every bond
       wire from benches/board.spice.
     - ac and stability benches at every corner. The run with VSS_PA at 1 nH is recorded in
       doc/crossings.rst.
   * - 2
     - Cascode gate at VDD starves M1 at slow. With CAS at 1.62 V (ss, -40 C) M2 carries 34 mA
       only with V_X near 0.2 V, so M1 is in triode.
     - serious
     - CAS comes from VDD_PA through a cascode replica. See finding 9 for the level of V_X.
     - p1db bench prints vx_min_v. Load-pull of the unit cell at slow is recorded in
       doc/match.rst.
   * - 3
     - Detector gain follows mobility and resistor spread. A resistor load moves the gain by
       +1.6 to +2.0 dB at -40 C and -1.3 to -1.4 dB at 85 C.
     - serious
     - Diode-connected load matched to the detector device, MIM/MIM tap, identical replica for
       VREF.
     - detector bench at every corner and with mismatch. The runs at slow and fast before the
       corners were closed are recorded in doc/crossings.rst.
   * - 4
     - Frame header 1010 locks falsely. A too-high frame read two bits late is a valid PASS.
     - serious
     - Header 1110, checked against every rotation of every legal frame.
     - Comes with the self-test sequencer (listed in signoff/pending).
   * - 5
     - TCK running in power-down breaks 5 uA. Eleven flops at 100 MHz draw about 32 uA.
     - serious
     - TCK is gated by TEST_EN in the first cell it meets (a kit clock-gate cell).
     - pdown bench with TCK toggling at 100 MHz.
   * - 6
     - Sequencer starts from a stale or random state, and DC test into self-test repeats an old
       sample.
     - serious
     - Reset unless in self-test, released through two TCK flops. DATA low until the first strobe.
     - Comes with the self-test sequencer (listed in signoff/pending).
   * - 7
     - With every coil at Q 8 the loss tilts P1dB by 0.9 dB across the band.
     - minor
     - Only the on-chip coil is at Q 8. Board coils are 0402 parts at Q 30.
     - The all-Q 8 case is run once and recorded in doc/crossings.rst.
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
     - C_X has 40 ohm in series. It costs 0.05 dB in band and damps the drain at high frequency.
     - stability bench at every corner.
   * - 12
     - Without its clamp CAS floats up to VDD_PA in power-down and M1's drain reaches 2.7 V,
       above its 1.8 V rating. Power-down current hardly moves, since M1's gate is still clamped
       (pdown deck at tt, slow and fast without the clamp, run directly in ngspice).
     - serious
     - CAS clamp to VSS in pa_bias. The pdown bench checks V_X in power-down.
     - pdown bench (vx_max_v). The planted fault tests/faults/no_cas_clamp.patch removes the clamp.
   * - 13
     - A transmission gate puts the tester's 10 pF on VDET in DC test mode. VDET's 15 kohm then
       settles in about 150 ns and the comparator, which reads VDET at the same time, decided
       wrongly at typical (top bench, ``signoff sim signoff/pa.toml top --corner tt``).
     - serious
     - A unity-gain buffer in pa_testmux drives TEST, enabled only in DC test mode. Its loop has a
       phase-margin row of its own.
     - top bench (function rows), mux bench (test_buffer_loop row).
