#!/usr/bin/env python3
# ==============================================================================
# fit.py - stripline channel fit, writes channel.spice
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Board and package
# ------------------------------------------------------------------------------

LIGHT = 299792458.0
MU0 = 4e-7 * np.pi

PERMITTIVITY = 4.0          # laminate Dk, standard epoxy-glass
LOSS_TANGENT = 0.020        # laminate Df at 5 GHz
TRACE_WIDTH = 0.09e-3       # stripline width (m), 3.5 mil
TRACE_THICKNESS = 17.5e-6   # half-ounce copper (m)
RESISTIVITY = 1.72e-8       # copper (ohm m)
SKIN_FACTOR = 2.0           # edge crowding, plane return and foil roughness
Z_ODD = 50.0                # odd-mode impedance, 100 ohm differential
Z_EVEN = 60.0               # even-mode impedance of the edge-coupled pair

PACKAGE_L = 0.6e-9          # bump, package trace, via and ball, odd mode (H)
PACKAGE_C = 0.24e-12        # package trace and ball pad, odd mode (F)
PACKAGE_K = 0.1             # coupling of the two package leads

TARGET_LOSS_DB = 7.1
TARGET_FREQUENCY = 5e9

SECTIONS = 4
CORNERS = np.array([3e8, 3e9, 3e10])     # branch corners, skin and dielectric (Hz)
SECTION_DELAY = 4e-12                    # plain L and C of one section
TRANSMISSION_REL = 10

FIT_BAND = 15e9
frequency = np.linspace(25e6, 20e9, 800)
omega = 2 * np.pi * frequency

# ------------------------------------------------------------------------------
# Per-metre line
# ------------------------------------------------------------------------------

delay_per_metre = np.sqrt(PERMITTIVITY) / LIGHT
inductance_odd = Z_ODD * delay_per_metre
capacitance_odd = delay_per_metre / Z_ODD
resistance_dc = RESISTIVITY / (TRACE_WIDTH * TRACE_THICKNESS)


def resistance_skin(f):
    return SKIN_FACTOR * np.sqrt(np.pi * f * MU0 * RESISTIVITY) / (2 * TRACE_WIDTH)


# Rdc sqrt(1 + jf/fs) is causal and turns from Rdc into the sqrt(f) law above fs.
skin_onset = TARGET_FREQUENCY * resistance_dc**2 / (2 * resistance_skin(TARGET_FREQUENCY)**2)


def internal_impedance(f):
    return resistance_dc * np.sqrt(1 + 1j * f / skin_onset)


# ------------------------------------------------------------------------------
# Skin and dielectric branch fits
# ------------------------------------------------------------------------------

def fit_skin():
    f = np.geomspace(3e7, 50e9, 400)
    columns = [np.ones_like(f, dtype=complex)]
    for corner in CORNERS:
        x = 1j * f / corner
        columns.append(x / (1 + x))
    basis = np.array(columns).T
    target = internal_impedance(f)
    weight = 1 / np.abs(target)
    matrix = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    rhs = np.concatenate([(target * weight).real, (target * weight).imag])
    return np.linalg.lstsq(matrix, rhs, rcond=None)[0]


def skin_impedance(f, resistances):
    z = resistances[0] * np.ones_like(f, dtype=complex)
    for value, corner in zip(resistances[1:], CORNERS):
        x = 1j * f / corner
        z = z + value * x / (1 + x)
    return z


# Branch capacitances are in units of the odd-mode line capacitance.
def fit_dielectric():
    f = np.geomspace(5e8, 20e9, 300)
    w = 2 * np.pi * f
    tau = 1 / (2 * np.pi * CORNERS)
    basis = np.array([w**2 * t / (1 + (w * t)**2) for t in tau]).T
    target = w * LOSS_TANGENT
    return np.linalg.lstsq(basis / target[:, None], np.ones_like(f), rcond=None)[0]


def dielectric_admittance(f, capacitances):
    w = 2 * np.pi * f
    y = np.zeros_like(f, dtype=complex)
    for value, corner in zip(capacitances, CORNERS):
        y = y + 1j * w * value / (1 + 1j * f / corner)
    return y


skin = fit_skin()
dielectric = fit_dielectric()
if np.any(skin <= 0) or np.any(dielectric <= 0):
    sys.exit(f"fit.py: a branch came out non-positive: skin {skin}, dielectric {dielectric}")

skin_line = skin_impedance(frequency, skin)
dielectric_line = dielectric_admittance(frequency, dielectric)
index_5g = int(np.argmin(np.abs(frequency - TARGET_FREQUENCY)))
dispersion_5g = (dielectric_line.imag / omega)[index_5g]
capacitance_plain = capacitance_odd * (1 - dispersion_5g)

# ------------------------------------------------------------------------------
# Two-port algebra, odd-mode half circuit
# ------------------------------------------------------------------------------

def series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def chain(*parts):
    result = parts[0]
    for part in parts[1:]:
        result = np.einsum("ijf,jkf->ikf", result, part)
    return result


def lossless(impedance, delay):
    phase = omega * delay
    return np.array([[np.cos(phase), 1j * impedance * np.sin(phase)],
                     [1j * np.sin(phase) / impedance, np.cos(phase)]])


def transmission(abcd):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / Z_ODD + c * Z_ODD + d)



package_near = chain(series(0.5j * omega * PACKAGE_L), shunt(1j * omega * PACKAGE_C),
                     series(0.5j * omega * PACKAGE_L))
package_far = package_near
mutual_ratio = (Z_EVEN - Z_ODD) / Z_ODD      # odd over even capacitance, less one


def distributed(length):
    z = skin_line + 1j * omega * inductance_odd
    y = 1j * omega * capacitance_plain + capacitance_odd * dielectric_line
    gamma, impedance = np.sqrt(z * y), np.sqrt(z / y)
    line = np.array([[np.cosh(gamma * length), impedance * np.sinh(gamma * length)],
                     [np.sinh(gamma * length) / impedance, np.cosh(gamma * length)]])
    return transmission(chain(package_near, line, package_far))


# A section holds 1/SECTIONS of the line's loss but only a few ps of its delay.
# Lumped that way, plain skin branches in series and dielectric branches in shunt
# reflect strongly and ripple the loss across the lossless line. Each series R-L
# branch therefore carries half the skin resistance plus the dual (times Z0^2)
# of half the dielectric conductance, and each shunt R-C branch is the exact dual
# of the series branch. The section then stays matched to Z0 at every frequency
# and its loss is the line's. Only the DC resistance has no dual, to keep the
# line free of any DC leak. The ladder ends in half shunts (pi sections),
# because ending on a full shunt leaves a reflection of about 0.15 at 5 GHz.
def section_values(length):
    share = length / SECTIONS
    corner_omega = 2 * np.pi * CORNERS
    series_r = 0.5 * skin[1:] * share + 0.5 * Z_ODD**2 * dielectric * capacitance_odd * share * corner_omega
    series_l = series_r / corner_omega
    shunt_c = series_l / Z_ODD**2
    shunt_r = 1 / (corner_omega * shunt_c)
    plain_l = Z_ODD * SECTION_DELAY
    plain_c = SECTION_DELAY / Z_ODD
    return {"dc": skin[0] * share, "series_r": series_r, "series_l": series_l,
            "shunt_r": shunt_r, "shunt_c": shunt_c, "plain_l": plain_l, "plain_c": plain_c}


def section_impedances(values):
    z = values["dc"] + 1j * omega * values["plain_l"]
    y = 1j * omega * values["plain_c"]
    for resistance, inductance, capacitance, conductance_r in zip(
            values["series_r"], values["series_l"], values["shunt_c"], values["shunt_r"]):
        z = z + 1 / (1 / resistance + 1 / (1j * omega * inductance))
        y = y + 1 / (conductance_r + 1 / (1j * omega * capacitance))
    return z, y


def ladder(length, delay):
    z, y = section_impedances(section_values(length))
    parts = [package_near, shunt(y / 2)]
    for section in range(1, SECTIONS + 1):
        parts += [series(z), shunt(y / 2 if section == SECTIONS else y)]
    parts += [lossless(Z_ODD, delay), package_far]
    return transmission(chain(*parts))


# The ladder's response is compared with the line's with the delay taken out,
# and the lossless line carries what delay the ladder doesn't.
def fit_delay(length):
    reference = distributed(length)
    total_delay = delay_per_metre * length
    unwind = np.exp(1j * omega * total_delay)
    band = frequency <= FIT_BAND
    best = None
    for fraction in np.linspace(0.90, 1.0, 201):
        error = (ladder(length, fraction * total_delay) - reference) * unwind
        rms = float(np.sqrt(np.mean(np.abs(error[band])**2)))
        if best is None or rms < best[1]:
            best = (fraction * total_delay, rms)
    return best[0], best[1], reference


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


# ------------------------------------------------------------------------------
# Length for the target loss
# ------------------------------------------------------------------------------

lengths = [0.15, 0.20]
losses = [loss_db(ladder(x, delay_per_metre * x))[index_5g] for x in lengths]
for _ in range(8):
    slope = (losses[-1] - losses[-2]) / (lengths[-1] - lengths[-2])
    lengths.append(lengths[-1] + (TARGET_LOSS_DB - losses[-1]) / slope)
    losses.append(loss_db(ladder(lengths[-1], delay_per_metre * lengths[-1]))[index_5g])
    if abs(losses[-1] - TARGET_LOSS_DB) < 0.001:
        break
length = lengths[-1]
delay, fit_error, reference = fit_delay(length)
model = ladder(length, delay)
deviation = loss_db(model) - loss_db(reference)
values = section_values(length)

if np.any(values["series_r"] <= 0) or values["dc"] <= 0:
    sys.exit(f"fit.py: a branch came out non-positive: {values}")

dielectric_g = dielectric_admittance(frequency, dielectric).real
band = (frequency >= 0.5e9) & (frequency <= 20e9)
skin_band = frequency >= 0.1e9
falling = frequency[1:][(np.diff(loss_db(model)) < 0) & (frequency[1:] <= 10e9)]
print(f"length            {length * 100:.2f} cm")
print(f"loss at 5 GHz     {loss_db(model)[index_5g]:.3f} dB (distributed line {loss_db(reference)[index_5g]:.3f} dB)")
print(f"ladder vs line    {np.max(np.abs(deviation[frequency <= 10e9])):.3f} dB to 10 GHz, "
      f"{np.max(np.abs(deviation[frequency <= 15e9])):.3f} dB to 15 GHz")
print(f"skin R fit        {100 * np.max(np.abs(skin_line.real / internal_impedance(frequency).real - 1)[skin_band]):.1f} % from 0.1 to 20 GHz")
print(f"dielectric G fit  {100 * np.max(np.abs(dielectric_g / (omega * LOSS_TANGENT) - 1)[band]):.1f} % from 0.5 to 20 GHz")
print(f"line delay        {delay_per_metre * length * 1e12:.1f} ps, lossless part {delay * 1e12:.1f} ps")
print(f"loss falling      {len(falling)} points to 10 GHz")

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def value(x):
    for scale, suffix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")):
        if abs(x) < scale * 1000:
            return f"{x / scale:.5g}{suffix}"
    return f"{x:.5g}"


def element(name, first, second, amount):
    return f"{name:<13} {first:<11} {second:<11} {amount}"


coupling = mutual_ratio / (2 + mutual_ratio)     # (Le - Lo) / (Le + Lo)
package_self = PACKAGE_L / (1 - PACKAGE_K)
package_ground = PACKAGE_C / (1 + mutual_ratio)
package_mutual = 0.5 * mutual_ratio * package_ground
section_self = values["plain_l"] / (1 - coupling)
section_mutual = 0.5 * values["plain_c"]
between_lines = 2 / (1 / Z_ODD - 1 / Z_EVEN)

lines = [
    "* ==============================================================================",
    "* channel.spice - coupled stripline and package, RLGC ladder",
    "* ==============================================================================",
    "* Generated by channel/fit.py. Change the fit and rerun it, not this file.",
    f"* A 7 dB class channel, not a given board. Its loss is fitted to {TARGET_LOSS_DB:g} dB at",
    f"* {TARGET_FREQUENCY / 1e9:g} GHz by the line length ({length * 100:.2f} cm, {delay_per_metre * length * 1e12:.0f} ps), "
    f"with the skin resistance",
    f"* scaled by {SKIN_FACTOR:g} and Dk {PERMITTIVITY}, Df {LOSS_TANGENT}, "
    f"Zodd {Z_ODD:g} ohm, Zeven {Z_EVEN:g} ohm.",
    f"* The skin fit sets the DC resistance at {skin[0] * length:.2f} ohm per side, where the",
    f"* copper of a {TRACE_WIDTH * 1e3:.2f} mm by {TRACE_THICKNESS * 1e6:.1f} um trace would give "
    f"{resistance_dc * length:.2f} ohm.",
    f"* The exact line of these values gives {loss_db(reference)[index_5g]:.2f} dB at "
    f"{TARGET_FREQUENCY / 1e9:g} GHz, the ladder {loss_db(model)[index_5g]:.2f} dB.",
    f"* Shunt branches are the series branches' duals at {Z_ODD:g} ohm, so every section",
    "* stays matched in the odd mode although it holds only a few ps of delay.",
    "",
    ".subckt channel in_p in_n out_p out_n",
    "",
    "* ------------------------------------------------------------------------------",
    "* Package, near end",
    "* ------------------------------------------------------------------------------",
    "* bump and package trace",
    element("lpkg_in_p", "in_p", "pkg_in_p", value(package_self / 2)),
    element("lpkg_in_n", "in_n", "pkg_in_n", value(package_self / 2)),
    element("kpkg_in", "lpkg_in_p", "lpkg_in_n", f"{PACKAGE_K:g}"),
    "* package trace and ball pad",
    element("cpkg_in_p", "pkg_in_p", "0", value(package_ground)),
    element("cpkg_in_n", "pkg_in_n", "0", value(package_ground)),
    element("cpkg_in_m", "pkg_in_p", "pkg_in_n", value(package_mutual)),
    "* via and ball",
    element("lball_in_p", "pkg_in_p", "ball_in_p", value(package_self / 2)),
    element("lball_in_n", "pkg_in_n", "ball_in_n", value(package_self / 2)),
    element("kball_in", "lball_in_p", "lball_in_n", f"{PACKAGE_K:g}"),
]


def shunt_branches(label, node, share):
    result = []
    for branch in range(len(CORNERS)):
        middle = f"{node}g{branch + 1}"
        result.append(element(f"r{label}_g{branch + 1}", node, middle, value(values["shunt_r"][branch] / share)))
        result.append(element(f"c{label}_g{branch + 1}", middle, "0", value(values["shunt_c"][branch] * share)))
    return result


lines += ["* half shunt of the first section"]
for side in ("p", "n"):
    lines += shunt_branches(f"0{side}", f"ball_in_{side}", 0.5)
lines.append(element("c0_m", "ball_in_p", "ball_in_n", value(0.5 * section_mutual)))

names = {"p": "ball_in_p", "n": "ball_in_n"}
for section in range(1, SECTIONS + 1):
    lines += [
        "",
        "* ------------------------------------------------------------------------------",
        f"* Ladder section {section}",
        "* ------------------------------------------------------------------------------",
    ]
    ends = {}
    for side in ("p", "n"):
        node = f"s{section}_{side}"
        ends[side] = node
        lines.append(f"* line {side} loop inductance and DC resistance")
        lines.append(element(f"l{section}{side}", names[side], f"{node}l", value(section_self)))
        lines.append(element(f"r{section}{side}_dc", f"{node}l", f"{node}b0", value(values["dc"])))
        lines.append(f"* line {side} series branches, skin loss and dual dielectric loss")
        previous = f"{node}b0"
        for branch in range(len(CORNERS)):
            following = node if branch == len(CORNERS) - 1 else f"{node}b{branch + 1}"
            lines.append(element(f"r{section}{side}_s{branch + 1}", previous, following,
                                 value(values["series_r"][branch])))
            lines.append(element(f"l{section}{side}_s{branch + 1}", previous, following,
                                 value(values["series_l"][branch])))
            previous = following
        lines.append(f"* line {side} shunt branches, dielectric loss and dual skin loss")
        lines += shunt_branches(f"{section}{side}", node, 0.5 if section == SECTIONS else 1.0)
    lines.append("* coupling")
    lines.append(element(f"k{section}", f"l{section}p", f"l{section}n", f"{coupling:.5f}"))
    mutual = section_mutual * (0.5 if section == SECTIONS else 1.0)
    lines.append(element(f"c{section}_m", ends["p"], ends["n"], value(mutual)))
    names = ends

lines += [
    "",
    "* ------------------------------------------------------------------------------",
    "* Lossless delay",
    "* ------------------------------------------------------------------------------",
    "* Even mode from each line to ground, the odd-mode rest between the lines.",
    "* rel=10 keeps the lines from setting a breakpoint at every slope change.",
    f"tline_p       {names['p']} 0 ball_out_p 0 z0={Z_EVEN:g} td={value(delay)} rel={TRANSMISSION_REL}",
    f"tline_n       {names['n']} 0 ball_out_n 0 z0={Z_EVEN:g} td={value(delay)} rel={TRANSMISSION_REL}",
    f"tline_m       {names['p']} {names['n']} ball_out_p ball_out_n z0={between_lines:.5g} "
    f"td={value(delay)} rel={TRANSMISSION_REL}",
    "",
    "* ------------------------------------------------------------------------------",
    "* Package, far end",
    "* ------------------------------------------------------------------------------",
    "* ball and via",
    element("lball_out_p", "ball_out_p", "pkg_out_p", value(package_self / 2)),
    element("lball_out_n", "ball_out_n", "pkg_out_n", value(package_self / 2)),
    element("kball_out", "lball_out_p", "lball_out_n", f"{PACKAGE_K:g}"),
    "* package trace and ball pad",
    element("cpkg_out_p", "pkg_out_p", "0", value(package_ground)),
    element("cpkg_out_n", "pkg_out_n", "0", value(package_ground)),
    element("cpkg_out_m", "pkg_out_p", "pkg_out_n", value(package_mutual)),
    "* package trace and bump",
    element("lpkg_out_p", "pkg_out_p", "out_p", value(package_self / 2)),
    element("lpkg_out_n", "pkg_out_n", "out_n", value(package_self / 2)),
    element("kpkg_out", "lpkg_out_p", "lpkg_out_n", f"{PACKAGE_K:g}"),
    "",
    ".ends channel",
    "",
]

Path(__file__).with_name("channel.spice").write_text("\n".join(lines))
