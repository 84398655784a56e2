#!/usr/bin/env python3
"""Write channel/channel.spice, the coupled RLGC ladder of the interposer's 4 mm RDL pairs.

The lines are copper strips over a ground plane in a polymer dielectric. The strip width is fitted
to the loss target and the space between pairs to the crosstalk target.
"""
import argparse
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

HERE = Path(__file__).resolve().parent

LENGTH = 4e-3
SECTIONS = 5
PAD_C = 120e-15
PORT_R = 50.0
FIT_FREQUENCY = 1.25e9
TARGET_LOSS_DB = 2.5
TARGET_FEXT_DB = -26.0

# stack
RHO = 1.72e-8
THICKNESS = 1.5e-6
HEIGHT = 3e-6
EPS_R = 3.3
TAN_DELTA = 0.008
PAIR_GAP = 3e-6
SHIELD_GAP = 2.5e-6
SHIELD_WIDTH = 4e-6

# Mutual capacitance is set 20 % below that of a homogeneous dielectric, because part of the field
# between neighbours runs in the air above the passivation.
MUTUAL_C_FACTOR = 0.8

# Mutual inductance is kept between neighbours and above K_FLOOR, mutual capacitance above
# C_FLOOR of the smallest self capacitance. The fit sees the same pruned matrices.
K_FLOOR = 0.1
C_FLOOR = 0.05

MU0 = 4e-7 * np.pi
C0 = 299792458.0
EPS0 = 8.8541878e-12

CONDUCTORS = ["A1P", "A1N", "VP", "VN", "A2P", "A2N", "CKP", "CKN"]
NEAR = ["A1N_P", "A1N_N", "VN_P", "VN_N", "A2N_P", "A2N_N", "CKN_P", "CKN_N"]
FAR = ["A1F_P", "A1F_N", "VF_P", "VF_N", "A2F_P", "A2F_N", "CKF_P", "CKF_N"]


def microstrip(width):
    """Characteristic impedance and effective permittivity of one strip (Hammerstad)."""
    u = width / HEIGHT
    eps_eff = (EPS_R + 1) / 2 + (EPS_R - 1) / 2 / np.sqrt(1 + 12 / u)
    if u <= 1:
        z0 = 60 / np.sqrt(eps_eff) * np.log(8 / u + u / 4)
    else:
        z0 = 120 * np.pi / np.sqrt(eps_eff) / (u + 1.393 + 0.667 * np.log(u + 1.444))
    return z0, eps_eff


def layout(width, pair_space):
    """Centre positions and widths of every strip, shields included."""
    names, centres, widths = [], [], []
    x = 0.0

    def place(name, strip, gap):
        nonlocal x
        names.append(name)
        centres.append(x + strip / 2)
        widths.append(strip)
        x += strip + gap

    for pair, last_gap in (("A1", pair_space), ("V", pair_space), ("A2", SHIELD_GAP)):
        place(pair + "P", width, PAIR_GAP)
        place(pair + "N", width, last_gap)
    place("S1", SHIELD_WIDTH, SHIELD_GAP)
    place("CKP", width, PAIR_GAP)
    place("CKN", width, SHIELD_GAP)
    place("S2", SHIELD_WIDTH, 0.0)
    return names, np.array(centres), np.array(widths)


def line_matrices(width, pair_space):
    """Per-metre L and Maxwell C of the eight signal lines with the shields held at VSS."""
    names, centres, widths = layout(width, pair_space)
    count = len(names)
    inductance = np.zeros((count, count))
    for i in range(count):
        z0, eps_eff = microstrip(widths[i])
        inductance[i, i] = z0 * np.sqrt(eps_eff) / C0
        for j in range(count):
            if i != j:
                distance = abs(centres[i] - centres[j])
                centre_height = HEIGHT + THICKNESS / 2
                inductance[i, j] = MU0 / (4 * np.pi) * np.log(1 + (2 * centre_height / distance) ** 2)
    _, eps_eff = microstrip(width)
    maxwell = eps_eff / C0**2 * np.linalg.inv(inductance)
    off = ~np.eye(count, dtype=bool)
    ground = maxwell.sum(axis=1)
    maxwell[off] *= MUTUAL_C_FACTOR
    maxwell[np.eye(count, dtype=bool)] = ground - maxwell.sum(axis=1) + np.diag(maxwell)

    # sidewall plates between neighbours
    for i in range(count - 1):
        gap = centres[i + 1] - centres[i] - (widths[i] + widths[i + 1]) / 2
        side = EPS0 * EPS_R * THICKNESS / gap
        maxwell[i, i + 1] -= side
        maxwell[i + 1, i] -= side
        maxwell[i, i] += side
        maxwell[i + 1, i + 1] += side

    # The shields are tied to VSS, so their rows leave the capacitance matrix exactly. Their return
    # current is left out of the inductance, which keeps the larger coupling across them.
    keep = [names.index(name) for name in CONDUCTORS]
    return inductance[np.ix_(keep, keep)], maxwell[np.ix_(keep, keep)]


def foster_fit(target, frequencies, poles):
    """Non-negative weights of s/(s+p) terms (plus a constant) that match a complex target."""
    s = 2j * np.pi * frequencies
    basis = [np.ones_like(s)] + [s / (s + pole) for pole in poles]
    matrix = np.vstack([np.column_stack([b.real for b in basis]), np.column_stack([b.imag for b in basis])])
    weights, _ = nnls(matrix, np.concatenate([target.real, target.imag]))
    return weights


def skin_ladder(r_dc):
    """R0 in series with R||L blocks so that R rises as sqrt(f) above the skin onset."""
    onset = RHO / (np.pi * MU0 * THICKNESS**2)
    frequencies = np.logspace(7, np.log10(20e9), 200)
    target = r_dc * np.sqrt(1 + 1j * frequencies / onset)
    poles = 2 * np.pi * np.array([2.5e9, 25e9])
    weights = foster_fit(target / r_dc, frequencies, poles) * r_dc
    blocks = [(weight, weight / pole) for weight, pole in zip(weights[1:], poles) if weight > 0]
    return weights[0], blocks


def dielectric_branches(capacitance):
    """Ground C with a series R-C branch whose G rises with f around the band centre."""
    frequencies = np.logspace(np.log10(0.3e9), np.log10(5e9), 50)
    omega = 2 * np.pi * frequencies
    target = 1j * omega * capacitance * (1 - 1j * TAN_DELTA)
    corners = np.array([2e9])
    taus = 1 / (2 * np.pi * corners)
    s = 1j * omega
    basis = [s] + [s / (1 + s * tau) for tau in taus]
    matrix = np.vstack([np.column_stack([b.real for b in basis]), np.column_stack([b.imag for b in basis])])
    weights, _ = nnls(matrix, np.concatenate([target.real, target.imag]))
    return weights[0], [(tau / weight, weight) for tau, weight in zip(taus, weights[1:]) if weight > 0]


def build(width, pair_space):
    """Element values of one section, after the small couplings are dropped."""
    inductance, maxwell = line_matrices(width, pair_space)
    dx = LENGTH / SECTIONS
    count = len(CONDUCTORS)
    r_dc = RHO / (width * THICKNESS) * dx
    r0, skin = skin_ladder(r_dc)

    self_l = np.diag(inductance) * dx
    k = inductance * dx / np.sqrt(np.outer(self_l, self_l))
    neighbours = np.abs(np.subtract.outer(np.arange(count), np.arange(count))) == 1
    k[(np.abs(k) < K_FLOOR) & ~neighbours] = 0
    np.fill_diagonal(k, 1)

    mutual_c = -maxwell * dx
    np.fill_diagonal(mutual_c, 0)
    mutual_c[mutual_c < C_FLOOR * np.diag(maxwell).min() * dx] = 0
    ground_c = maxwell.sum(axis=1) * dx
    dielectric = [dielectric_branches(c) for c in ground_c]
    return {"r0": r0, "skin": skin, "self_l": self_l, "k": k, "mutual_c": mutual_c,
            "dielectric": dielectric, "count": count}


def series_impedance(section, s):
    l_matrix = section["k"] * np.sqrt(np.outer(section["self_l"], section["self_l"]))
    z_int = section["r0"] + sum(r * s * l / (r + s * l) for r, l in section["skin"])
    return z_int * np.eye(section["count"]) + s * l_matrix


def shunt_admittance(section, s):
    mutual = section["mutual_c"]
    y = -s * mutual
    for i, (c_ground, branches) in enumerate(section["dielectric"]):
        y[i, i] = s * (c_ground + mutual[i].sum()) + sum(s * c / (1 + s * r * c) for r, c in branches)
    return y


def abcd(section, s):
    """Chain matrix of the whole ladder: half shunt, then series and shunt for each section."""
    n = section["count"]
    eye, zero = np.eye(n), np.zeros((n, n))
    z = series_impedance(section, s)
    y = shunt_admittance(section, s)
    half = np.block([[eye, zero], [y / 2, eye]])
    series = np.block([[eye, z], [zero, eye]])
    total = half.copy()
    for index in range(SECTIONS):
        total = total @ series @ (half if index == SECTIONS - 1 else np.block([[eye, zero], [y, eye]]))
    return total


def far_voltages(section, frequency, drive, far_r=None):
    """Near and far voltages for source EMFs `drive` behind PORT_R, with pads at both ends."""
    s = 2j * np.pi * frequency
    n = section["count"]
    eye = np.eye(n)
    chain = abcd(section, s)
    a, b, c, d = chain[:n, :n], chain[:n, n:], chain[n:, :n], chain[n:, n:]
    y_load = (s * PAD_C + (0 if far_r is None else 1 / far_r)) * eye
    y_pad = s * PAD_C * eye
    v_near_of_far = a + b @ y_load
    i_near_of_far = c + d @ y_load
    m = (eye + PORT_R * y_pad) @ v_near_of_far + PORT_R * i_near_of_far
    v_far = np.linalg.solve(m, drive)
    return v_near_of_far @ v_far, v_far


def pair_drive(name, amplitude=0.5):
    drive = np.zeros(len(CONDUCTORS), dtype=complex)
    drive[CONDUCTORS.index(name + "P")] = amplitude
    drive[CONDUCTORS.index(name + "N")] = -amplitude
    return drive


def differential(voltages, name):
    return voltages[CONDUCTORS.index(name + "P")] - voltages[CONDUCTORS.index(name + "N")]


def figures(section, frequency=FIT_FREQUENCY):
    """Loss with 100 ohm reference at both ends, and FEXT of each aggressor into the open-ended victim."""
    _, v_far = far_voltages(section, frequency, pair_drive("V", 1.0), far_r=PORT_R)
    loss = -20 * np.log10(abs(differential(v_far, "V")))
    fext = []
    for aggressor in ("A1", "A2"):
        _, v_far = far_voltages(section, frequency, pair_drive(aggressor))
        fext.append(20 * np.log10(abs(differential(v_far, "V"))))
    return loss, max(fext)


def fit():
    def residual(x):
        loss, fext = figures(build(*np.exp(x)))
        return [loss - TARGET_LOSS_DB, fext - TARGET_FEXT_DB]

    result = least_squares(residual, np.log([3e-6, 3e-6]), x_scale=0.3)
    if max(abs(v) for v in result.fun) > 0.01:
        raise SystemExit(f"gen_channel: fit did not converge, residual {result.fun}")
    return np.exp(result.x)


def value(number):
    return f"{number:.6g}"


def netlist(section, width, pair_space):
    n = section["count"]
    lines = [
        "* generated by channel/gen_channel.py, do not edit by hand",
        f"* 4 mm RDL pairs, {SECTIONS} sections, width {width * 1e6:.3f} um, pair spacing {pair_space * 1e6:.3f} um",
        f"* fitted at 1.25 GHz to {TARGET_LOSS_DB} dB differential loss and {TARGET_FEXT_DB} dB FEXT per adjacent pair",
        "",
        "* Small mutual inductances are left out on purpose, so ngspice's note on each incomplete",
        "* set of K couplings is turned off.",
        ".option indverbosity=1",
        "",
        ".subckt channel " + " ".join(NEAR + FAR) + " VSS",
    ]
    lower = [name.lower() for name in CONDUCTORS]

    def node(i, position):
        if position == 0:
            return NEAR[i]
        if position == SECTIONS:
            return FAR[i]
        return f"{lower[i]}_{position}"

    def shunt(position, scale):
        out = [f"* shunt {position}"]
        for i in range(n):
            here = node(i, position)
            c_ground, branches = section["dielectric"][i]
            out.append(f"Cg_{lower[i]}_{position} {here} VSS {value(c_ground * scale)}")
            for b, (r, c) in enumerate(branches):
                mid = f"{lower[i]}_{position}_d{b}"
                out.append(f"Rd{b}_{lower[i]}_{position} {here} {mid} {value(r / scale)}")
                out.append(f"Cd{b}_{lower[i]}_{position} {mid} VSS {value(c * scale)}")
            for j in range(i + 1, n):
                if section["mutual_c"][i, j] > 0:
                    out.append(f"Cm_{lower[i]}_{lower[j]}_{position} {here} {node(j, position)} "
                               f"{value(section['mutual_c'][i, j] * scale)}")
        return out

    for position in range(SECTIONS + 1):
        end = position in (0, SECTIONS)
        lines += shunt(position, 0.5 if end else 1.0)
        if position == SECTIONS:
            break
        lines.append(f"* series {position + 1}")
        for i in range(n):
            tag = f"{lower[i]}_{position + 1}"
            chain = [node(i, position), f"{tag}a", f"{tag}b"] + [f"{tag}s{b}" for b in range(len(section["skin"]))]
            chain[-1] = node(i, position + 1)
            lines.append(f"R_{tag} {chain[0]} {chain[1]} {value(section['r0'])}")
            lines.append(f"L_{tag} {chain[1]} {chain[2]} {value(section['self_l'][i])}")
            for b, (r, l) in enumerate(section["skin"]):
                lines.append(f"Rs{b}_{tag} {chain[2 + b]} {chain[3 + b]} {value(r)}")
                lines.append(f"Ls{b}_{tag} {chain[2 + b]} {chain[3 + b]} {value(l)}")
        for i in range(n):
            for j in range(i + 1, n):
                if section["k"][i, j] != 0:
                    lines.append(f"K_{lower[i]}_{lower[j]}_{position + 1} L_{lower[i]}_{position + 1} "
                                 f"L_{lower[j]}_{position + 1} {value(section['k'][i, j])}")
    lines += [".ends channel", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(HERE / "channel.spice"))
    args = parser.parse_args()

    width, pair_space = fit()
    section = build(width, pair_space)
    l_matrix = section["k"] * np.sqrt(np.outer(section["self_l"], section["self_l"]))
    if np.linalg.eigvalsh(l_matrix).min() <= 0:
        raise SystemExit("gen_channel: inductance matrix is not positive definite")
    text = netlist(section, width, pair_space)
    Path(args.output).write_text(text)

    loss, fext = figures(section)
    elements = sum(1 for line in text.splitlines() if line[:1] in "RLCK")
    print(f"width = {width * 1e6:.4f} um, pair spacing = {pair_space * 1e6:.4f} um")
    print(f"loss_db = {loss:.4f}, fext_db = {fext:.4f}, elements = {elements}")


if __name__ == "__main__":
    main()
