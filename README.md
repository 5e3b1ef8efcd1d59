# Broadband transmit PA in SKY130

A class-A cascode power amplifier for the transmit path of a duty-cycled sub-3 GHz radio, as hard IP
in SKY130. It delivers at least 10 dBm at 1 dB compression from 1.2 to 2.4 GHz into a 50 ohm
antenna behind a 1 nH bond wire, wakes within 100 ns, and has a DC-readable test mode for a
production tester.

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
sim signoff/pa.toml BENCH --corner tt,slow,fast --samples 0` on revision 58a7ec6 (`make -j7
datasheet`). The datasheet (`doc/datasheet.rst`) gives the same runs with their curves. `.ci/run`
repeats every row, with the mismatch samples, on a clean clone. Rows that are not met are listed
with their reasons in `signoff/pending`.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| P1dB at 1.7 GHz (dBm) | at least 10 | 12.21 | 12.38 | 11.42 | yes |
| Quiescent current (mA), own row | 32.4 to 39.6 | 36.13 | 35.08 | 36.93 | yes |
| Gain at 1.7 GHz (dB) | | 22.34 | 23.04 | 20.41 | |
| Least gain, 1.2 to 2.4 GHz (dB) | at least 12 | 21.14 | 21.81 | 19.36 | yes |
| Gain ripple, 1.2 to 2.4 GHz (dB) | at most 2 | 1.70 | 1.76 | 1.42 | yes |
| Wake-up (ns) | at most 100 | 19.0 | 52.0 | 13.8 | yes |
| Power-down current, both supplies (uA) | at most 5, fast | 0.014 | 0.006 | 1.59 | yes |
| Active DC power (mW) | at most 160, tt | 144.1 | 126.8 | 154.5 | yes |
| Detector error, 0 to 10 dBm (dB) | at most 2 | 0.25 | 1.67 | 0.63 | yes |
| Self-test window, low edge (dBm), own row | 2 to 4 | 3.00 | 2.40 | 3.40 | yes |
| Self-test window, high edge (dBm), own row | 8 to 10 | 9.00 | 8.60 | 9.40 | yes |
| Antenna power at the test drive (dBm) | in the window | 6.59 | 7.26 | 4.73 | yes |
| Whole circuit in DC test and self-test | 1 | 1 | 1 | 1 | yes |
| S11, greatest (dB), stretch | at most -8 | -10.48 | -9.99 | -10.95 | yes |
| P1dB at 1.7 GHz, model against transistors (dB) | at most 0.5 | 0.18 | 0.23 | 0.15 | yes |
| P1dB flatness, 1.2 to 2.4 GHz, model (dB), stretch | at most 0.5, tt | 0.65 | 0.62 | 0.63 | no |
| Sequencer bench failures, RTL and netlist (Icarus) | 0 | 0 | | | yes |
| Outputs unknown after reset (Icarus) | 0 | 0 | | | yes |
| Flow violations, sequencer routed | 0 | 0 | | | yes |
| Flow worst slack, slow and fast, 5 % derate (ns) | at least 0 | 0.015 | | | yes |

The flatness row is a stretch goal and is missed, because P1dB follows the output network's
transimpedance, which the coil at Q 8 tilts by 0.68 dB across the band ("Model of the PA"). The
logic rows come from `signoff sim signoff/pa.toml logic --corner tt` and `signoff sim
signoff/pa.toml flow --corner tt` on the same revision, and are judged once, in the tt column,
since Icarus has no corner and the flow times its own slow and fast corners. Power-down current is
judged at fast only and active power at typical only, as the specification sets them. The other
corners are printed for reference. The stability, start-up, supply-order and reference rows were
run at tt on the same revision. The drawn cells' own configurations, `signoff/pa_out.toml` and
`signoff/pa_det.toml`, are run by `.ci/run` ("Layout of the output stage").

Every ngspice run uses the KLU solver. On revision d96e672 it cut the detector bench at slow from
183 s to 134 s on one core with the same detector error, 1.644 dB (`signoff sim ... detector
--corner slow --samples 0` with and without `klu` in a copy of the configuration). The ref bench
goes back to Sparse for its noise analysis, which KLU does not support, and its figures did not
move. The top bench steps at 40 ps, 15 points a cycle at 1.7 GHz. The p1db bench starts at the
operating point in transmit and idles 40 ns, in place of an EN edge and 160 ns of idle. With that
deck on 1e81199 (`signoff sim ... p1db --corner C --samples 0`) P1dB read 12.207, 12.384 and
12.417 dBm at tt, slow and fast, within 0.001 dB of the table, and I_Q 36.06, 34.82 and 36.99 mA,
0.07 and 0.26 mA lower at tt and slow and 0.06 mA higher at fast. The run took 131 to 138 s.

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
clean clone of revision e5639eb with 8 cores it took 1785 s and exited 0: `signoff/pa.toml` ended
SIGNOFF OPEN with only the pending row ref_wake failing (its rows 1472 s, its three planted faults
284 s), and `signoff/pa_out.toml` and `signoff/pa_det.toml` ended SIGNOFF PASS. The 60 ngspice runs
of the PA's rows took 10233 s between them, the eleven top-bench runs 420 to 480 s each.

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
