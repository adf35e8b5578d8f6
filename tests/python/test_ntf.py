#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_ntf.py    NTF sizing against sympy, a loop run and ngspice
# ----------------------------------------------------------------------------

import functools
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import mpmath
import pytest
import sympy as sp

ROOT   = Path(__file__).resolve().parents[2]
PISGEN = ROOT / "target" / "debug" / "pisgen"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import ntf_loop  # noqa: E402
import ntf_sizing  # noqa: E402

TOLERANCE = 1e-9


def pisgen(*arguments):
    return ntf_sizing.ntf(*arguments, pisgen=PISGEN)


# ============================================================================
# Derivation from the difference equations
# ============================================================================

z = sp.symbols("z")
beta, a_rs, g, g_ra, a_cs, tap = sp.symbols("beta a_rs g g_ra a_cs tap", positive=True)
c_dac, c_int = sp.symbols("c_dac c_int", positive=True)


@functools.cache
def derivation():
    """Output D of one conversion in terms of the input U and the quantisation
    error Q, solved from the loop's equations in z."""
    signal, error, output, residue, sampled, held, amplified, injected = sp.symbols("U Q D R RS V A F")
    delay = 1 / z
    equations = [
        # SAR decision: top plate with the injection, plus g times the C_int node of the last cycle
        sp.Eq(output, signal + injected + g * delay * held + error),
        # residue left on the top plate
        sp.Eq(residue, signal + injected - output),
        # residue sampling
        sp.Eq(sampled, a_rs * residue),
        # charge sharing of C_int with the DAC top plate
        sp.Eq((c_dac + c_int) * held, c_int * delay * held + c_dac * sampled),
        # residue amplifier
        sp.Eq(amplified, g_ra * sampled),
        # C_R1 and the inverted C_R2 inject the last two amplified residues
        sp.Eq(injected, a_cs * (delay * amplified - tap * delay ** 2 * amplified)),
    ]
    solution = sp.solve(equations, [output, residue, sampled, held, amplified, injected], dict=True)
    assert len(solution) == 1
    noise = sp.simplify(sp.diff(solution[0][output], error))
    signal_transfer = sp.simplify(sp.diff(solution[0][output], signal))
    share = c_dac / (c_dac + c_int)
    noise = sp.simplify(noise.subs(c_int, sp.solve(sp.Eq(share, beta), c_int)[0]))
    return noise, signal_transfer, share


def closed_form(tap_ratio):
    delay = 1 / z
    k_ef = a_rs * g_ra * a_cs
    return (1 - k_ef * (delay - tap_ratio * delay ** 2)) * (1 - (1 - beta) * delay) \
        / (1 - ((1 - beta) - beta * g * a_rs) * delay)


def test_derived_ntf_equals_the_closed_form():
    noise, _, _ = derivation()
    assert sp.simplify(noise.subs(tap, sp.Rational(1, 2)) - closed_form(sp.Rational(1, 2))) == 0
    assert sp.simplify(noise - closed_form(tap)) == 0


def test_signal_passes_unshaped():
    _, signal_transfer, _ = derivation()
    assert signal_transfer == 1


def test_wrong_closed_form_is_told_apart():
    noise, _, _ = derivation()
    wrong = closed_form(sp.Rational(1, 2)).subs(g, -g)
    assert sp.simplify(noise.subs(tap, sp.Rational(1, 2)) - wrong) != 0


# ============================================================================
# Figures of the derivation
# ============================================================================

@functools.cache
def factored():
    return sp.fraction(sp.factor(derivation()[0]))


@functools.cache
def pole_expression():
    _, denominator = factored()
    loop = sp.Poly(sp.cancel(denominator / z ** 2), z)
    assert loop.degree() == 1, "the denominator is not z^2 times one loop pole"
    return sp.solve(loop.as_expr(), z)[0]


def symbolic_figures(values, osr):
    """Pole, zeros and suppression of the derived NTF at numeric values."""
    noise, _, _ = derivation()
    numerator, _ = factored()
    numeric = noise.subs(values)
    pole = complex(pole_expression().subs(values))
    zeros = [complex(root) for root in sp.Poly(numerator.subs(values), z).nroots(n=30)]
    function = sp.lambdify(z, numeric, "mpmath")
    mpmath.mp.dps = 30
    edge = mpmath.pi / osr
    mean = mpmath.quad(lambda angle: abs(function(mpmath.expj(angle))) ** 2, [0, edge / 2, edge]) / edge
    return {"pole": pole, "zeros": zeros, "suppression_db": float(-10 * mpmath.log10(mean))}


def a_rs_for(beta_value, g_value, pole_value):
    return float(sp.solve(sp.Eq(pole_expression(), pole_value), a_rs)[0].subs({beta: beta_value, g: g_value}))


def compare(printed, values, osr):
    expected = symbolic_figures(values, osr)
    assert abs(printed["pole"] - expected["pole"].real) < TOLERANCE
    assert abs(printed["suppression_db"] - expected["suppression_db"]) < TOLERANCE
    zeros = [complex(printed["ef_zero1_re"], printed["ef_zero1_im"]),
             complex(printed["ef_zero2_re"], printed["ef_zero2_im"]),
             complex(printed["ciff_zero"], 0.0)]
    unmatched = list(expected["zeros"])
    for zero in zeros:
        nearest = min(unmatched, key=lambda root: abs(root - zero))
        assert abs(nearest - zero) < TOLERANCE, f"{zero} against {expected['zeros']}"
        unmatched.remove(nearest)
    ratio = sp.solve(sp.Eq(derivation()[2], beta), c_int)[0] / c_dac
    assert abs(printed["c_int_ratio"] - float(ratio.subs(values))) < TOLERANCE
    origin = sp.solve(pole_expression(), g)[0]
    assert abs(printed["g_origin"] - float(origin.subs(values))) < TOLERANCE


# Options and the independent inputs of each set. A_RS is placed by sympy at
# the design ratio 4 where the options leave it to pisgen.
CASES = [
    ("", 0.285, None, 4.0, 1.85, -0.3, 8),
    ("--g 3.6", 0.285, None, 3.6, 1.85, -0.3, 8),
    ("--g 4.4", 0.285, None, 4.4, 1.85, -0.3, 8),
    ("--beta 0.4 --a-rs 0.7 --g 2.5 --k-ef 1.2 --osr 16", 0.4, 0.7, 2.5, 1.2, None, 16),
    ("--pole 0.2 --k-ef 2.5", 0.285, None, 4.0, 2.5, 0.2, 8),
    ("--beta 0.2 --pole -0.6 --g 5 --osr 4", 0.2, None, 5.0, 1.85, -0.6, 4),
]


@pytest.mark.parametrize("options, beta_value, a_rs_value, g_value, k_ef, pole_value, osr", CASES)
def test_printed_figures_match_sympy(options, beta_value, a_rs_value, g_value, k_ef, pole_value, osr):
    printed = pisgen(*options.split())
    if a_rs_value is None:
        a_rs_value = a_rs_for(beta_value, 4.0, pole_value)
    assert abs(printed["a_rs"] - a_rs_value) < TOLERANCE
    values = {beta: beta_value, a_rs: a_rs_value, g: g_value, g_ra: k_ef / a_rs_value, a_cs: 1, tap: sp.Rational(1, 2)}
    compare(printed, values, osr)


def test_ratio_for_the_origin_puts_the_pole_at_zero():
    design = pisgen()
    printed = pisgen("--g", repr(design["g_origin"]))
    assert abs(printed["pole"]) < TOLERANCE
    values = {beta: 0.285, a_rs: design["a_rs"], g: printed["g"], g_ra: 1.85 / design["a_rs"], a_cs: 1,
              tap: sp.Rational(1, 2)}
    compare(printed, values, 8)


def top_plate_units(printed):
    """Top-plate capacitance in Cu from the printed unit counts, the LSB
    section in series with the bridge."""
    msb = sum(sp.Integer(int(printed[f"units_bit{bit}"])) for bit in range(2, 10))
    section = sp.Integer(int(printed["units_bit1"] + printed["units_bit0"]))
    bridge = sp.Integer(int(printed["units_bridge"]))
    taps = sp.Integer(int(printed["units_dither"] + printed["units_r1"] + printed["units_r2"]))
    return msb + section * bridge / (section + bridge) + taps


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_drawn_plan_matches_sympy(kit):
    nominal = pisgen("--kit", kit)
    high = pisgen("--kit", kit, "--corner", "high")
    share = derivation()[2]

    def drawn_beta(printed):
        units = top_plate_units(printed)
        assert abs(printed["top_plate_units"] - float(units)) < TOLERANCE
        return float(share.subs({c_dac: units * printed["unit_ff"], c_int: printed["int_units"] * printed["int_unit_ff"]}))

    placed = a_rs_for(drawn_beta(nominal), 4.0, -0.3)
    for printed in (nominal, high):
        beta_value = drawn_beta(printed)
        assert abs(printed["beta"] - beta_value) < TOLERANCE
        assert abs(printed["a_rs"] - placed) < TOLERANCE
        coupling = float(sp.Integer(int(printed["units_r1"])) / top_plate_units(printed))
        assert abs(printed["a_cs"] - coupling) < TOLERANCE
        assert abs(placed * printed["g_ra"] * coupling - 1.85) < TOLERANCE
        values = {beta: beta_value, a_rs: placed, g: 4.0, g_ra: printed["g_ra"], a_cs: coupling,
                  tap: sp.Rational(int(printed["units_r2"]), int(printed["units_r1"]))}
        compare(printed, values, 8)


# ============================================================================
# Behavioural loop
# ============================================================================

def test_loop_run_agrees_with_the_ntf_suppression():
    printed = pisgen()
    figures = ntf_loop.suppression(printed["beta"], printed["a_rs"], printed["g"], printed["k_ef"])
    assert abs(figures["suppression_db"] - printed["suppression_db"]) < 0.5
    assert abs(figures["error_power_ratio"] - 1.0) < 0.05


def test_loop_run_follows_a_lower_ratio():
    printed = pisgen("--g", "3.6")
    figures = ntf_loop.suppression(printed["beta"], printed["a_rs"], printed["g"], printed["k_ef"])
    assert abs(figures["suppression_db"] - printed["suppression_db"]) < 0.5


def test_crossed_integrator_overloads_the_loop():
    printed = pisgen()
    with pytest.raises(ntf_loop.LoopError, match="overloads"):
        ntf_loop.suppression(printed["beta"], printed["a_rs"], -printed["g"], printed["k_ef"])


@pytest.mark.parametrize("arguments, words", [
    ((1.0, 0.89, 4.0, 1.85), "outside"),
    ((0.0, 0.89, 4.0, 1.85), "outside"),
    ((0.285, float("nan"), 4.0, 1.85), "not a finite number"),
])
def test_loop_refuses_bad_parameters(arguments, words):
    with pytest.raises(ntf_loop.LoopError, match=words):
        ntf_loop.suppression(*arguments)


def test_loop_refuses_an_osr_just_under_one():
    assert ntf_loop.suppression(0.285, 0.89, 4.0, 1.85, osr=1.0)["suppression_db"] < 0
    with pytest.raises(ntf_loop.LoopError, match="under 1"):
        ntf_loop.suppression(0.285, 0.89, 4.0, 1.85, osr=0.999)


def test_loop_command_fails_on_garbled_or_missing_options(capsys):
    with pytest.raises(SystemExit) as garbled:
        ntf_loop.main(["--beta", "abc", "--a-rs", "0.89", "--g", "4", "--k-ef", "1.85"])
    assert garbled.value.code != 0
    with pytest.raises(SystemExit) as missing:
        ntf_loop.main(["--beta", "0.285"])
    assert missing.value.code != 0
    assert ntf_loop.main(["--beta", "0.285", "--a-rs", "0.89", "--g", "-4", "--k-ef", "1.85"]) == 1


# ============================================================================
# Unit capacitances against ngspice
# ============================================================================

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

LIBRARIES = {
    "sky130": (PDK / "sky130A/libs.tech/combined/sky130.lib.spice", {"nominal": "tt", "low": "ll", "high": "hh"},
               "sky130_fd_pr__cap_mim_m3_1", ""),
    "sg13g2": (PDK / "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib",
               {"nominal": "cap_typ", "low": "cap_bcs", "high": "cap_wcs"}, "cap_cmim", "u"),
}


def simulated_capacitance(kit, corner, sides_um):
    library, sections, device, suffix = LIBRARIES[kit]
    assert library.is_file(), f"{library} is missing"
    lines = ["* unit capacitance", f".lib {library} {sections[corner]}"]
    for index, side in enumerate(sides_um):
        lines += [f"xc{index} top{index} 0 {device} w={side}{suffix} l={side}{suffix}", f"v{index} top{index} 0 dc 0 ac 1"]
    lines += [".control", "ac lin 1 1e6 1e6"]
    lines += [f"print -imag(i(v{index}))/(2*pi*1e6)*1e15" for index in range(len(sides_um))]
    lines += [".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "unit.sp"
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    values = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.strip().startswith("-imag(")]
    assert len(values) == len(sides_um), done.stdout[-2000:]
    return values


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("corner", ["nominal", "low", "high"])
def test_unit_capacitances_match_ngspice(kit, corner):
    printed = pisgen("--kit", kit, "--corner", corner)
    unit, int_unit = simulated_capacitance(kit, corner, [printed["unit_side_um"], printed["int_unit_side_um"]])
    assert abs(printed["unit_ff"] / unit - 1) < 1e-4
    assert abs(printed["int_unit_ff"] / int_unit - 1) < 1e-4


# ============================================================================
# Report
# ============================================================================

def test_committed_report_is_current():
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "ntf_sizing.py"), "--check"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr


def test_report_fails_without_pisgen(tmp_path):
    with pytest.raises(ntf_sizing.ReportError, match="missing"):
        ntf_sizing.ntf(pisgen=tmp_path / "pisgen")


def test_report_fails_on_a_garbled_line(tmp_path):
    fake = tmp_path / "pisgen"
    fake.write_text("#!/bin/sh\necho 'pole = -0.3'\necho 'suppression_db = lots'\n")
    fake.chmod(0o755)
    with pytest.raises(ntf_sizing.ReportError, match="not name = number"):
        ntf_sizing.ntf(pisgen=fake)


def test_report_fails_when_pisgen_fails():
    with pytest.raises(ntf_sizing.ReportError, match="unknown kit 'nokit'"):
        pisgen("--kit", "nokit")
