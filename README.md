# Broadband transmit PA in SKY130

A class-A cascode power amplifier for the transmit path of a duty-cycled sub-3 GHz radio, as hard IP
in SKY130. It delivers at least 10 dBm at 1 dB compression from 1.2 to 2.4 GHz into a 50 ohm
antenna behind a 1 nH bond wire, wakes within 100 ns, and has a DC-readable test mode for a
production tester. Both figures miss with the resistors high against fast devices at 85 C, as the
datasheet states ("Broadband transmit PA, 1.2 to 2.4 GHz: datasheet").

A resistive-feedback driver on the 1.8 V rail takes the 50 ohm source and drives a thin-oxide
common-source device under a 5 V cascode on the 3.3 V rail. One current-mode bandgap (pa_ref) sets
the driver's current, the output stage's quiescent current and the detector's bias. The drain sees a third-order Chebyshev
band-pass match with a capacitive Norton transformation, sized by the Q_T/Q_L method, whose first
series inductor includes the bond wire. A replica bias sets the quiescent current and the cascode
gate. A square-law detector, referenced to a matched replica, reads the drain swing, and a window
comparator turns it into pass and fail bits for the tester.

```
 VDD 1.8 V, VSS                                  VDD_PA 3.3 V --[decap to VSS_PA]
   |                                                  |
 RFIN -[C_in]- pa_driver -[C_c]- G -- pa_out -- D -- pa_coil (lumped, Q 8)
              (R_F, FB tied       |   M1 thin   |
               to the gate)       |   M2 5 V    +-- RFOUT -- bond 1 nH -- board L2, C_a, C_b, L3 -- 50 ohm
                           pa_bias    C_X, CAS  |
                        (replicas,    bypass    +-- pa_det (MIM tap) -- VDET, VREF -- pa_cmp -- LOW, HIGH
                         clamps)      VSS_PA
 EN, TEST_EN, TCK -- pa_ctrl (kit cells) -- PA_EN, STROBE, ASEL, DSEL, DATA -- pa_testmux -- TEST
```

## Results

Figures on transistors with the output stage and the detector core drawn and extracted
(capacitance only) and the other blocks as schematics with estimated wire loads, from `signoff
sim signoff/pa.toml BENCH --corner tt,slow,fast --samples 0` on the circuit and decks of revision
435b589 (`make datasheet`), with the start-up and mismatch rows from the signoff run of
`signoff/pa.toml` on the same revision. The datasheet
(`doc/datasheet.rst`) gives the same runs with their curves. `.ci/run` repeats every row, with the
mismatch samples, on a clean clone. Rows that are not met are listed with their reasons in
`signoff/pending`.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| P1dB at 1.7 GHz (dBm) | at least 10 | 11.98 | 12.26 | 11.50 | yes |
| Quiescent current (mA), own row | 32.4 to 39.6 | 37.31 | 35.85 | 38.55 | yes |
| Gain at 1.7 GHz (dB) | | 22.26 | 23.01 | 20.11 | |
| Least gain, 1.2 to 2.4 GHz (dB) | at least 12 | 21.07 | 21.78 | 19.14 | yes |
| Gain ripple, 1.2 to 2.4 GHz (dB) | at most 2 | 1.67 | 1.76 | 1.28 | yes |
| Wake-up (ns) | at most 100 | 52.9 | 81.4 | 56.2 | yes |
| Power-down current, both supplies (uA) | at most 5, fast | 0.007 | 0.005 | 0.30 | yes |
| Active DC power (mW) | at most 160, tt | 146.8 | 129.4 | 162.6 | yes |
| Detector error, VREF - VDET, 0 to 10 dBm (dB) | at most 2 | 0.06 | 0.73 | 1.02 | yes |
| Self-test window, low edge (dBm, drain scale), own row | 2 to 4 | 3.30 | 2.91 | 3.80 | yes |
| Self-test window, high edge (dBm, drain scale), own row | 8 to 10 | 9.30 | 9.10 | 9.90 | yes |
| Antenna power at the test drive (dBm) | in the window | 7.59 | 8.30 | 5.57 | yes |
| Whole circuit in DC test and self-test | 1 | 1 | 1 | 1 | yes |
| Self-test entered from power-down, own row | 1 | 1 | 1 | 1 | yes |
| mu, least to 20 GHz | at least 1 | 1.0008 | 1.0007 | 1.0008 | yes |
| mu, least to 40 GHz, own row | at least 1 | 1.0004 | 1.0004 | 1.0004 | yes |
| S11, greatest (dB), stretch | at most -8 | -10.18 | -9.72 | -10.52 | yes |
| P1dB at 1.7 GHz, model against transistors (dB) | at most 0.5 | 0.30 | 0.39 | 0.22 | yes |
| P1dB flatness, 1.2 to 2.4 GHz, model (dB), stretch | at most 0.5, tt | 0.65 | 0.62 | 0.64 | no |
| M1's drain into VSWR 3:1, 0 dBm available (V), own row | at most 1.8, fast | | | 1.76 | yes |
| Largest MIM voltage into VSWR 3:1 (V), own row | at most 5.0, fast | | | 3.65 | yes |
| Largest MIM voltage at P1dB (V), own row | at most 5.0 | 3.33 | 3.03 | 3.63 | yes |
| Sequencer bench failures, RTL and netlist (Icarus) | 0 | 0 | | | yes |
| Outputs unknown after reset (Icarus) | 0 | 0 | | | yes |
| Flow violations, sequencer routed | 0 | 0 | | | yes |
| Flow worst slack, slow and fast, 5 % derate (ns) | at least 0 | 0.122 | | | yes |

Rows of our own with eight fixed-seed mismatch samples at tt, from the signoff run of
`signoff/pa.toml` on 435b589:

| Row | Limit | Least | Greatest | Met |
|---|---|---|---|---|
| Quiescent current (mA), bias bench | 32.4 to 39.6 | 34.42 | 39.25 | yes |
| VBG (V), bias bench | 0.5647 to 0.6368 | 0.5750 | 0.6189 | yes |
| IDRV (uA), bias bench | 27.72 to 31.25 | 27.68 | 31.29 | no |
| IDET (uA), bias bench | 9.643 to 10.874 | 9.605 | 10.658 | no |
| Window low edge (dBm, drain scale), edges bench | 1.25 to 3.25 | 0.95 | 2.71 | no |
| Window high edge (dBm, drain scale), edges bench | 8.2 to 10.2 | 8.58 | 9.38 | yes |
| P1dB at 1.7 GHz at fast (dBm), model's block runs | at least 10 | 11.34 | 12.22 | yes |
| Active DC power at tt (mW), model's block runs | at most 160 | 137.4 | 155.8 | yes |
| Detector error, VREF - VDET (dB), detector bench | at most 2 | 0.05 | 0.40 | yes |
| Whole circuit, top bench | 1 | 1 | 1 | yes |

P1dB at fast and active power at tt in eight samples come from the model's block runs of each
sample's driver and stage (bench `model_blocks`), with the idle power from the whole IP on the
bias bench. The detector's bias does not settle within 1 % of its level 100 ns after EN (row detector_wake), and
pa_ref settles in 143 to 153 ns against 30 (row ref_wake). Both are pending with their recorded
attempts. The first self-test strobe after power-down reads PASS at tt, slow and fast, but not at
two crossings ("Recorded runs outside CI").

The window edges are in dBm on the drain scale (datasheet, "Modes"), not in antenna power. The
detector error rows read VREF - VDET inside the IP, not the TEST pin.

The flatness row is a stretch goal and is missed, because P1dB follows the output network's
transimpedance, which the coil at Q 8 tilts by about 0.65 dB across the band ("Model of the PA").
The logic rows come from `signoff sim signoff/pa.toml logic --corner tt` and `signoff sim
signoff/pa.toml flow --corner tt` on ccfcf74, and are judged once, in the tt column, since Icarus
has no corner and the flow times its own slow and fast corners. Power-down current is judged at
fast only, active power at typical only and the ruggedness rows at fast only. The other corners
are printed for reference. The drawn cells' own configurations, `signoff/pa_out.toml` and
`signoff/pa_det.toml`, are run by `.ci/run` ("Layout of the output stage").

Every ngspice run uses the KLU solver. On revision d96e672 it cut the detector bench at slow from
183 s to 134 s on one core with the same detector error, 1.644 dB (`signoff sim ... detector
--corner slow --samples 0` with and without `klu` in a copy of the configuration). The ref bench
goes back to Sparse for its noise analysis, which KLU does not support, and its figures did not
move. The top bench starts at its operating point in DC test and steps at 50 ps for 700 ns
("Design failures", top bench over five minutes). The p1db bench starts at the operating point in
transmit and idles 40 ns.

## Commands

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at typical (bench `top`), printing its figures |
| `make test` | unit tests, logic synthesis and the match values rebuilt and compared with the committed ones, the layout drawn, then `signoff run` whole on `signoff/pa.toml`, `signoff/pa_out.toml` and `signoff/pa_det.toml` |
| `make bench BENCH=p1db CORNER=slow` | one bench at one corner |
| `make layout` | draws pa_out and pa_det_core in Magic into `build/gds/` |
| `make picture` | regenerates `doc/layout_pa_out.png` and `doc/layout_pa_det_core.png` from the GDS |
| `make synth` | regenerates `spice/pa_ctrl.spice` from `rtl/pa_ctrl.sv` |
| `make match` | regenerates `benches/match.inc` from the match calculator |
| `make calibrate` | regenerates `pa/detector_cal.py` from a typical run of the detector bench |
| `make -j7 datasheet` | the datasheet's benches at tt, slow and fast into `build/ds/`, then its curves in `doc/` ("Broadband transmit PA, 1.2 to 2.4 GHz: datasheet") |
| `make crossings` | the block and whole-amplifier benches at the crossing corners of `signoff/crossings.toml`, outside CI ("Recorded runs outside CI") |
| `make model CORNER=tt` | the model bench at one corner, then the model's P1dB and gain across the band from its `model.json` ("Model of the PA") |
| `make logic` | runs the self-test sequencer's testbenches in Icarus on the RTL and on its netlist, and prints failures and unknown outputs after reset ("Self-test sequencer") |
| `make flow` | takes `pa_ctrl` through the stock OpenROAD flow on sky130hd and prints its violations, slack and clock period ("Logic block through the stock flow") |

`bash .ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`. On a
clean clone of revision 95e5995 with 8 cores and an empty HOME it took 1867 s, over the 30 minutes
that CI aims at (row run_time of `signoff/pending`), and exited 0:
`signoff/pa.toml` ended SIGNOFF OPEN, its rows in 1556 s with 45 of 50 items met and the five
failing rows all in the pending list (ref_wake, idrv_mismatch, idet_mismatch, window_low_spread,
detector_wake), and its three planted faults caught in 274 s. `signoff/pa_out.toml` and
`signoff/pa_det.toml` ended SIGNOFF PASS. The same circuit and benches took 1640 s at 966fc31 and
2178 s at 44adc65, so the time moves by about a third from run to run on this machine. The commits
after 95e5995 change only documents and the reason text of the run_time row in `signoff/pending`,
on which no outcome of `.ci/run` depends.

The 104 runs of the PA's rows took 12,007 CPU seconds of ngspice between them, each on one thread
while the 8 cores carried 8 runs. CPU seconds are each ngspice process's user and system time,
sampled from /proc every half second during that run, so each is up to half a second short;
the longest run's wall time comes from the times of the files in its run folder. The flow and the
logic run no ngspice, and their wall seconds are given:

| Bench | Runs | ngspice CPU seconds | Longest run, wall seconds |
|---|---|---|---|
| detector | 11 | 3388 | 379 |
| top | 11 | 3128 | 310 |
| model_blocks | 16 | 946 | 84 |
| window | 3 | 891 | 314 |
| wakeup | 3 | 696 | 237 |
| model | 3 | 607 | 223 |
| entry | 3 | 599 | 209 |
| p1db | 3 | 401 | 141 |
| ref | 11 | 374 | 37 |
| edges | 11 | 285 | 29 |
| ramps | 3 | 183 | 68 |
| pdown | 3 | 158 | 59 |
| startup | 3 | 109 | 38 |
| rugged | 1 | 96 | 96 |
| stability | 3 | 67 | 27 |
| bias | 8 | 47 | 8 |
| ac | 3 | 21 | 9 |
| mux | 3 | 10 | 4 |
| flow | 1 | none (65 s wall) | 65 |
| logic | 1 | none (2 s wall) | 2 |

The detector bench, which idles 250 ns again so that it reads after pa_ref has settled, took 232
to 377 CPU seconds a run, seven of its eleven runs over 5 minutes (row run_time of
`signoff/pending`). The top bench took 255 to 306 s, two runs over, and the window bench 276 to
312 s, two of its three runs over. On 966fc31, with the same decks, the detector bench took 275 to
313 s and the top bench 247 to 275 s, so part of the spread is the machine's load. The change of
the bias and board files in 435b589 did not slow the runs: the wakeup and detector benches at tt,
four runs on the machine, took 390 s of user time on e844736 against 421 s on 8e97238.

## Tools

The project needs `signoff`, the sign-off command of this machine, together with ngspice, Yosys, Icarus Verilog, the
SKY130 PDK under `$PDK_ROOT`, Magic, OpenROAD and OpenSTA with the stock flow in `$FLOW_HOME`, Python 3 with NumPy, pytest and Matplotlib (`requirements.txt`),
and the `klayout` Python module for the layout picture (`$PYTHON_EXE` on this machine). The last
line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one SPICE subcircuit a block, and `pa_ctrl.spice` generated from the RTL |
| `rtl/`, `synth/` | the control logic with the self-test sequencer, and its synthesis to kit cells |
| `benches/` | ngspice testbenches, the package and board file, the match values |
| `layout/` | the Magic scripts that draw pa_out and the detector core, their shared drawing procedures, and the script of their pictures |
| `pa/` | the match calculator, the model and its bench, measurement code and the benches' post scripts |
| `tests/` | unit tests, their inputs in `tests/cases/`, the sequencer's testbenches in `tests/logic/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and corners, the pending list |
| `doc/` | the datasheet, design notes, the design review, design failures, recorded runs |
