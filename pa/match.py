"""Output match of the PA: third-order Chebyshev band-pass with a capacitive Norton transformation.

Sized by the Q_T/Q_L method of Grujic and Saranovac, "Broadband Power Amplifier Limitations due to
Package Parasitics" (sections 3 and 4); equation numbers below are theirs.
"""

import argparse
import dataclasses
import math
import shlex
import sys

import numpy as np

# Third-order Chebyshev, equal terminations

def chebyshev_g(gamma):
    """g1, g2, g3 of (9)."""
    return 1 / gamma, 2 * gamma / (gamma**2 + 0.75), 1 / gamma


def epsilon_of_gamma(gamma):
    """Ripple factor from gamma = sinh(beta / 6), beta = 2 asinh(1 / epsilon), (10) and (11)."""
    return 1 / math.sinh(3 * math.asinh(gamma))


def ripple_db(epsilon):
    return 10 * math.log10(1 + epsilon**2)


def theta3(loss_db, epsilon):
    """Theta_3(A, epsilon) of (42); epsilon = 0 gives the limit of Table 1, which is epsilon_A ** (1/3)."""
    epsilon_a = math.sqrt(10 ** (loss_db / 10) - 1)
    if epsilon == 0:
        return epsilon_a ** (1 / 3)
    if epsilon_a < epsilon:
        raise ValueError(f"the ripple {ripple_db(epsilon):.3f} dB exceeds {loss_db} dB, so there is no {loss_db} dB band")
    return math.cosh(math.acosh(epsilon_a / epsilon) / 3) / math.sinh(math.asinh(1 / epsilon) / 3)


# Q_T and Q_L plane

def technology_q(tau, f0):
    """Q_T = omega_0 tau, (17)."""
    return 2 * math.pi * f0 * tau


def bond_q(inductance, f0, z0=50.0):
    """Q_L = omega_0 L_bond / Z0, (18)."""
    return 2 * math.pi * f0 * inductance / z0


def q_l_of(q_t, delta):
    """Q_L of (24)."""
    return 8 * q_t * (3 * q_t**2 * delta**2 + 4) / (q_t**2 * (3 * delta**2 + 8) + 4) ** 2


def delta_squared(q_t, q_l):
    """The two solutions delta_1,2 of (24) for the squared bandwidth, or None where they are complex.

    Solving (24) gives 4 Q_L (1 + 2 Q_T^2) in the numerator where (25) prints Q_L (1 + 2 Q_T^2). Only the
    former puts delta_1 = 0 on the boundary (27) and at the point (31), so we use it.
    """
    root = 1 - 4 * q_t * q_l
    if root < 0:
        return None
    return tuple((4 * q_t * (1 + sign * math.sqrt(root)) - 4 * q_l * (1 + 2 * q_t**2)) / (3 * q_t**2 * q_l) for sign in (1, -1))


def norton_ratio(q_t, delta):
    """n_c of (22)."""
    return 1 + 8 * q_t**2 / (4 + 3 * q_t**2 * delta**2)


def contour_q_l(n_c, q_t):
    """Q_L on the contour of constant n_c, (45)."""
    if q_t < math.sqrt((n_c - 1) / 2) * (1 - 1e-12):
        raise ValueError(f"Q_T {q_t:.4f} is below the n_c = {n_c:.4f} contour's end {math.sqrt((n_c - 1) / 2):.4f}")
    return (n_c - 1) / (n_c**2 * q_t)


def max_q_l_point(n_c):
    """Q_T and Q_L of the maximum-Q_L point of the n_c contour, where the Chebyshev bandwidth is zero (36)."""
    q_t = math.sqrt((n_c - 1) / 2)
    return q_t, contour_q_l(n_c, q_t)


def largest_bond_point(low=0.05, high=2.0):
    """The peak of the zero-bandwidth boundary Q_L = 2 Q_T / (2 Q_T^2 + 1)^2 (27), by golden-section search."""
    boundary = lambda q_t: 2 * q_t / (2 * q_t**2 + 1) ** 2
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    while b - a > 1e-12:
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        a, b = (a, d) if boundary(c) > boundary(d) else (c, b)
    q_t = (a + b) / 2
    return q_t, boundary(q_t)


# Synthesis

@dataclasses.dataclass
class Match:
    f_low: float
    f_high: float
    z0: float
    r_opt: float
    n_c: float
    q_t: float
    q_l: float
    delta: float
    epsilon: float
    c1: float
    l1: float
    l2: float
    c_a: float
    c_b: float
    c3: float
    l3: float

    @property
    def f0(self):
        return math.sqrt(self.f_low * self.f_high)

    @property
    def delta_needed(self):
        return (self.f_high - self.f_low) / self.f0

    @property
    def ripple_db(self):
        return ripple_db(self.epsilon)

    def effective_bandwidth(self, loss_db=0.1):
        """Fractional bandwidth at loss_db of the lossless network, (42)."""
        return theta3(loss_db, self.epsilon) / self.q_t

    def ideal_loss_db(self, freq):
        """Mismatch loss of the lossless network, from its Chebyshev response (or the zero-bandwidth limit)."""
        x = np.asarray(freq, dtype=float) / self.f0
        offset = x - 1 / x
        if self.delta == 0:
            epsilon_a = math.sqrt(10 ** 0.01 - 1)
            return 10 * np.log10(1 + epsilon_a**2 * (offset / self.effective_bandwidth(0.1)) ** 6)
        omega = offset / self.delta
        return 10 * np.log10(1 + self.epsilon**2 * (4 * omega**3 - 3 * omega) ** 2)


def synthesize(n_c, f_low, f_high, z0=50.0, q_t=None):
    """Element values at a point of the n_c contour (by default its maximum-Q_L point).

    The drain side is at the R_opt level: C1 and L1 shunt at the drain, then L2 in series, C_a shunt,
    C_b in series, and C3 with L3 shunt at the load. C3 is zero at the maximum-Q_L point.
    """
    f0 = math.sqrt(f_low * f_high)
    w0 = 2 * math.pi * f0
    q_t = max_q_l_point(n_c)[0] if q_t is None else q_t
    q_l = contour_q_l(n_c, q_t)

    # bandwidth from (22), and gamma from (21)
    delta_2 = (8 * q_t**2 / (n_c - 1) - 4) / (3 * q_t**2)
    delta = math.sqrt(delta_2) if delta_2 > 1e-12 else 0.0
    epsilon = 0.0 if delta == 0 else epsilon_of_gamma(1 / (q_t * delta))

    # prototype of (6) to (8), with g1 = Q_T delta; g2 / delta has a finite limit at delta = 0
    g2_over_delta = 2 * q_t / (1 + 0.75 * q_t**2 * delta**2)
    c1, l1 = q_t / (w0 * z0), z0 / (w0 * q_t)
    l2, c2 = g2_over_delta * z0 / w0, 1 / (w0 * g2_over_delta * z0)
    c3, l3 = q_t / (w0 * z0), z0 / (w0 * q_t)

    # capacitive Norton transformation of C2 into the drain-side impedance level
    c_a, c_b, c3 = n_c * (n_c - 1) * c2, n_c * c2, c3 - (n_c - 1) * c2
    c3 = 0.0 if abs(c3) < 1e-9 * c_b else c3
    if c3 < 0:
        raise ValueError(f"n_c = {n_c:.4f} is over the Norton limit (15) at Q_T {q_t:.4f}")
    return Match(f_low, f_high, z0, z0 / n_c**2, n_c, q_t, q_l, delta, epsilon,
                 n_c**2 * c1, l1 / n_c**2, l2 / n_c**2, c_a, c_b, c3, l3)


def ladder(branches):
    """ABCD matrix (2, 2, points) of a ladder, given as ("shunt", Y) and ("series", Z) branches."""
    total = None
    for kind, value in branches:
        one, zero = np.ones_like(value), np.zeros_like(value)
        if kind == "shunt":
            stage = np.array([[one, zero], [value, one]])
        elif kind == "series":
            stage = np.array([[one, value], [zero, one]])
        else:
            raise ValueError(f"no branch kind {kind!r}")
        total = stage if total is None else np.einsum("ijf,jkf->ikf", total, stage)
    return total


def insertion_loss_db(match, freq, r_l1=0.0, r_l2=0.0, r_l3=0.0):
    """Transducer loss from R_opt to Z0, with series resistances in the coils, by ABCD matrices."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    s = 2j * math.pi * freq
    total = ladder([("shunt", s * match.c1 + 1 / (r_l1 + s * match.l1)), ("series", r_l2 + s * match.l2),
                    ("shunt", s * match.c_a), ("series", 1 / (s * match.c_b)),
                    ("shunt", s * match.c3 + 1 / (r_l3 + s * match.l3))])
    return transducer_loss_db(total, match.r_opt, match.z0)


def transducer_loss_db(abcd, r_source, r_load):
    """Loss in dB of a two-port, given by its ABCD matrix, between resistive terminations."""
    (a, b), (c, d) = abcd
    s21 = 2 * np.sqrt(r_source * r_load) / (a * r_load + b + c * r_source * r_load + d * r_source)
    return -20 * np.log10(np.abs(s21))


# Command line

def report(match, tau, bond, vss, coil_q, board_q, bond_r=0.25):
    f0, w0 = match.f0, 2 * math.pi * match.f0
    c_drain = tau / match.r_opt
    board = match.l2 - bond - vss
    figures = {
        "f0_ghz": f0 / 1e9,
        "n_c": match.n_c,
        "n_c_squared": match.n_c**2,
        "r_opt_ohm": match.r_opt,
        "q_t_technology": technology_q(tau, f0),
        "q_t": match.q_t,
        "q_l": match.q_l,
        "q_l_bond": bond_q(bond + vss, f0, match.z0),
        "delta": match.delta,
        "ripple_db": match.ripple_db,
        "bandwidth_0p1db": match.effective_bandwidth(0.1),
        "bandwidth_needed": match.delta_needed,
        "band_loss_db": float(np.max(match.ideal_loss_db([match.f_low, match.f_high]))),
        "c1_pf": match.c1 * 1e12,
        "c_drain_pf": c_drain * 1e12,
        "c1_spare_pf": (match.c1 - c_drain) * 1e12,
        "l1_nh": match.l1 * 1e9,
        "r1_ohm": w0 * match.l1 / coil_q,
        "l2_nh": match.l2 * 1e9,
        "l2_board_nh": board * 1e9,
        "c_a_pf": match.c_a * 1e12,
        "c_b_pf": match.c_b * 1e12,
        "c3_pf": match.c3 * 1e12,
        "l3_nh": match.l3 * 1e9,
    }
    losses = insertion_loss_db(match, [match.f_low, f0, match.f_high], r_l1=figures["r1_ohm"],
                               r_l2=bond_r + w0 * board / board_q, r_l3=w0 * match.l3 / board_q)
    figures |= {"loss_low_db": losses[0], "loss_f0_db": losses[1], "loss_high_db": losses[2]}

    problems = []
    if figures["q_t_technology"] > match.q_t:
        problems.append(f"the drain capacitance {c_drain * 1e12:.3f} pF is more than C1 {match.c1 * 1e12:.3f} pF")
    if board < 0:
        problems.append(f"L2 {match.l2 * 1e9:.3f} nH is shorter than the bond and VSS_PA wires {(bond + vss) * 1e9:.3f} nH")
    if figures["bandwidth_0p1db"] < match.delta_needed:
        problems.append(f"0.1 dB bandwidth {figures['bandwidth_0p1db']:.3f} is under the {match.delta_needed:.3f} needed")
    return figures, problems


def include_text(match, arguments, bond, vss, coil_q, board_q):
    w0 = 2 * math.pi * match.f0
    board = match.l2 - bond - vss
    values = [
        ("L1_H", match.l1), ("R1_OHM", w0 * match.l1 / coil_q), ("L2_BOARD_H", board), ("L2_BOARD_R", w0 * board / board_q),
        ("CA_F", match.c_a), ("CB_F", match.c_b), ("L3_H", match.l3), ("L3_R", w0 * match.l3 / board_q), ("C1_F", match.c1),
    ]
    lines = [f"* generated by python3 -m pa.match {' '.join(shlex.quote(word) for word in arguments)}",
             f"* output match at n_c {match.n_c:.4f}, Q_T {match.q_t:.4f}; on-chip coil at Q {coil_q:g}, board coils at Q {board_q:g}"]
    lines += [f".param {name}={value:.4e}" for name, value in values]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    parser = argparse.ArgumentParser(prog="python3 -m pa.match", description="Output match of the PA")
    parser.add_argument("--tau-ps", type=float, required=True, help="R_opt C_D of a unit cell, from load-pull")
    parser.add_argument("--r-opt", type=float, required=True, help="R_opt of the whole stage, ohm")
    parser.add_argument("--f-low", type=float, default=1.2e9)
    parser.add_argument("--f-high", type=float, default=2.4e9)
    parser.add_argument("--z0", type=float, default=50.0)
    parser.add_argument("--bond-nh", type=float, default=1.0)
    parser.add_argument("--bond-ohm", type=float, default=0.25, help="bond wire resistance, for the loss estimate")
    parser.add_argument("--vss-nh", type=float, default=0.16, help="VSS_PA down-bonds in the output current's path")
    parser.add_argument("--coil-q", type=float, default=8.0)
    parser.add_argument("--board-q", type=float, default=30.0)
    parser.add_argument("--write", metavar="INCLUDE", help="ngspice include of .param lines")
    options = parser.parse_args(arguments)
    for name in ("tau_ps", "r_opt", "f_low", "f_high", "z0", "coil_q", "board_q"):
        if not getattr(options, name) > 0:
            parser.error(f"--{name.replace('_', '-')} must be positive")
    if not options.f_high > options.f_low:
        parser.error("--f-high must be above --f-low")
    if not options.r_opt < options.z0:
        parser.error("R_opt must be under Z0 for a Norton step-down")

    n_c = math.sqrt(options.z0 / options.r_opt)
    match = synthesize(n_c, options.f_low, options.f_high, options.z0)
    bond, vss = options.bond_nh * 1e-9, options.vss_nh * 1e-9
    figures, problems = report(match, options.tau_ps * 1e-12, bond, vss, options.coil_q, options.board_q, options.bond_ohm)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        return 1
    if options.write:
        with open(options.write, "w") as file:
            file.write(include_text(match, arguments, bond, vss, options.coil_q, options.board_q))
    return 0


if __name__ == "__main__":
    sys.exit(main())
