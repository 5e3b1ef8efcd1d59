Output match
============

The drain of the output stage sees a third-order Chebyshev band-pass network whose second
capacitor is split by a capacitive Norton transformation, so the network also steps 50 ohm down
to R_opt. We size it by the Q_T/Q_L method of Grujic and Saranovac ("Broadband Power Amplifier
Limitations due to Package Parasitics", sections 3 and 4). The bond wire and the VSS_PA down-bonds
are the first part of the series inductor L2, and the rest of L2 is a board trace.

From the drain to the antenna the network is: C1 and the on-chip coil L1 in shunt at the drain,
L2 in series, C_a in shunt, C_b in series (it also blocks DC), and L3 in shunt at the antenna.

Design point
------------

The design point is the maximum-Q_L point of the n_c contour for n_c^2 = Z0 / R_opt = 1.625
(R_opt = 30.76 ohm for the whole stage). There Q_T = sqrt((n_c - 1) / 2), which is equation (36)
of the paper read backwards, and the Chebyshev bandwidth and ripple both go to zero. The band is
then covered by the effective bandwidth Theta_3(A) / Q_T of the paper's Table 1. In this limit the
network is maximally flat, and Theta_3(A) is simply the cube root of epsilon_A = sqrt(10^(A/10) - 1)
(0.534 for A = 0.1 dB).

The values below were made by::

    python3 -m pa.match --tau-ps 17.66 --r-opt 30.76 --write benches/match.inc

=====================================  ==========  ==========================================
Quantity                               Value       Note
=====================================  ==========  ==========================================
Q_T, Q_L                               0.371       0.456 for Q_L
n_c, n_c^2                             1.275       1.625
Q_T of the cell (omega_0 tau)          0.188       must stay under Q_T, so C1 can be met
C1, all drain capacitance              1.130 pF    the drawn stage, pad, tap and coil
L1, on-chip coil                       7.780 nH    10.37 ohm in series at Q 8
L2, series                             2.139 nH    1 nH bond, 0.16 nH VSS_PA, 0.979 nH board
C_a, shunt                             0.887 pF    board
C_b, series                            3.225 pF    board, DC block
L3, shunt at the antenna               12.65 nH    board
Chebyshev ripple                       0 dB        zero-bandwidth point
Effective 0.1 dB bandwidth             1.441       0.707 needed for 1.2 to 2.4 GHz
Loss of the lossless network in band   0.001 dB    at 1.2 and 2.4 GHz
Loss with the coils' resistance        0.59 dB     at 1.2 GHz, 0.33 at 1.697, 0.22 at 2.4
=====================================  ==========  ==========================================

The loss row takes L1 at Q 8, the board coils at Q 30 and the bond wire with 0.25 ohm, each as a
series resistance fixed at f0. The element values depend on n_c, f0 and Z0 alone. tau only
decides whether the point can be built: the stage's own drain capacitance tau / R_opt must not be
more than C1, and C_X, the pad, the detector tap and the coil make up the difference.

The first design point (R_opt = 32.26 ohm, C1 = 1.017 pF) left 0.77 pF for the stage, but the
drawn stage brings 0.88 pF at tt and 0.90 pF at slow to D on its own (the out bench of
``signoff run signoff/pa_out.toml``), with C_X already cut to a small damper. With the pad
(0.15 pF), the detector tap (0.05 pF) and the coil (0.05 pF) that is 1.13 pF. So we moved along
the paper's design rule rather than away from it: C1 = Q_T n_c^2 / (omega_0 Z0) at the
maximum-Q_L point grows with n_c, and n_c = 1.275 gives C1 = 1.13 pF, at R_opt = 30.76 ohm. That is
5 % under the load-pull's current-limited optimum, about 0.2 dB of P1dB, which the corners can
spare.

The production revision added about 50 fF on D: the drawn stage's wider straps bring 0.93 and
0.95 pF at tt and slow (out bench on 112ca6f), and the split detector tap about 70 fF against the
0.05 pF allowed above, so the drain carries about 1.2 pF against the 1.13 pF that the match is
sized for. The match was not recomputed. The ac rows still hold at every corner with margin
(least gain, ripple and S11 in the datasheet's table).

benches/match.inc carries the values into the benches as ``.param`` lines (L1_H, R1_OHM,
L2_BOARD_H, L2_BOARD_R, CA_F, CB_F, L3_H, L3_R, C1_F). It is generated, so it is rewritten by the
command above rather than edited.

Checks of the calculator
------------------------

tests/test_match.py holds the calculator to the paper: Q_T = omega tau gives 0.46 for 17.28 ps at
4.24 GHz, the peak of the zero-bandwidth boundary is Q_T = sqrt(6)/6 and Q_L = 3 sqrt(6)/16, the
paper's 3 to 6 GHz example comes out with its element values, and Table 1 is reproduced. The
network is then simulated alone in ngspice from R_opt into 50 ohm, lossless and with L1 at Q 8.
The lossless run must follow the predicted response to 0.002 dB, stay flat within 0.1 dB over
1.2 to 2.4 GHz, lose 0.1 dB at the effective band edges (0.84 and 3.43 GHz) and more beyond them.
A point further along the contour (Q_T = 0.42) has a real ripple of 0.026 dB, and its simulated
ripple and band edges are checked the same way.

Note that equation (25) of the paper prints Q_L (1 + 2 Q_T^2) in its numerator where solving (24)
gives 4 Q_L (1 + 2 Q_T^2). Only the second form puts delta_1 = 0 on the boundary (27) and at the
point (31), so the calculator uses it.

Load-pull of the unit cell
--------------------------

benches/loadpull.sp biases one pa_cell at 3.6 mA (gate bias found by a DC sweep, CAS at 2.4 V,
drain at VDD_PA). It reads C_D from Im(Y22) / omega at 1.697 GHz and resonates it with an ideal
inductor. Then it loads the drain with nine resistors from 160 to 1000 ohm and drives the gate at
1.7 GHz in 22 steps of 1.5 dB. ``pa.post loadpull`` finds P1dB for each load from the whole cycles
of the last half of each step. R_opt is the vertex of a parabola in log R through the best load
and its neighbours.

=====================  ========  ========
Figure (unit cell)     tt        slow
=====================  ========  ========
Gate bias (V)          0.961     1.018
C_D (fF)               51.5      52.0
R_opt (ohm)            636       565
tau (ps)               32.7      29.4
P1dB at R_opt (dBm)    6.49      6.47
Drain peak there (V)   5.54      5.09
R at 4.6 V peak (ohm)  343       406
tau there (ps)         17.7      21.1
P1dB there (dBm)       5.08      6.08
=====================  ========  ========

These were made by ``signoff sim signoff/pa.toml loadpull --corner tt`` and the same with
``--corner slow``, which take about 10 s each.

P1dB of the cell rises with the load up to about 600 ohm, since below that the cell compresses
on its current (the fundamental at P1dB is 1.2 times I_Q R at 320 ohm). The best load by P1dB alone
lets the drain peak at 5.5 V at tt, well over the 4.6 V that the 5 V cascode may see. We therefore
size the match at the largest load that keeps the drain peak under 4.6 V. That is 343 ohm for a
unit cell at tt, close to the 320 ohm (32 ohm for the stage) of the design point, and gives
5.1 dBm a cell, or 15.1 dBm for ten cells at the drain. At slow the lower VDD_PA (3.0 V) leaves
more room, so the limit moves to 406 ohm.
