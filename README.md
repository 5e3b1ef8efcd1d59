# Broadband transmit PA in SKY130

A class-A cascode power amplifier for the transmit path of a duty-cycled sub-3 GHz radio, as hard IP
in SKY130. It delivers at least 10 dBm at 1 dB compression from 1.2 to 2.4 GHz into a 50 ohm
antenna behind a 1 nH bond wire, wakes within 100 ns, and has a DC-readable test mode for a
production tester.

A resistive-feedback driver on the 1.8 V rail takes the 50 ohm source and drives a thin-oxide
common-source device under a 5 V cascode on the 3.3 V rail. The drain sees a third-order Chebyshev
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

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make sim` | the whole circuit at typical (bench `top`), printing its figures |
| `make test` | unit tests, logic synthesis, the check that generated files are current, then `signoff run signoff/pa.toml` whole |
| `make bench BENCH=p1db CORNER=slow` | one bench at one corner |
| `make synth` | regenerates `spice/pa_ctrl.spice` from `rtl/pa_ctrl.sv` |
| `make match` | regenerates `benches/match.inc` from the match calculator |
| `make calibrate` | regenerates `pa/detector_cal.py` from a typical run of the detector bench |

`bash .ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command of this machine, together with ngspice, Yosys, the
SKY130 PDK under `$PDK_ROOT`, Python 3 with NumPy, pytest and Matplotlib (`requirements.txt`). The
last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one SPICE subcircuit a block, and `pa_ctrl.spice` generated from the RTL |
| `rtl/`, `synth/` | the control logic and its synthesis to kit cells |
| `benches/` | ngspice testbenches, the package and board file, the match values |
| `pa/` | the match calculator, measurement code and the benches' post scripts |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and corners, the pending list |
| `doc/` | design notes, the design review, design failures, recorded runs |
