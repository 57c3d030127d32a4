# =============================================================================
# test_model.py: real-number receiver model in Icarus and Verilator
# =============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from devmfrx_meas import read_table
from devmfrx_meas.tones import last_periods, phasor

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "devmfrx.sv"
TESTBENCH = ROOT / "model" / "devmfrx_tb.sv"
CASES = Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "model_ideal.txt"
TYPICAL = CASES / "model_typical.txt"

F_LO = 1e9
F_IF = 10e6
SETTLE = 50e-9
EMF_VOLT = 0.01
RUN_SECONDS = 60

# textbook gain of model_ideal.txt (z_t = 1000 ohm), see the known-answer test
IDEAL_GAIN_DB = 20 * math.log10(1000 * math.sqrt(2) / (math.pi * 50))

GAIN_TOLERANCE_DB = 0.1
PHASE_TOLERANCE_DEG = 5.0
STEP_LIMIT_DB = 0.15
HARMONIC_TOLERANCE = 0.02


# ---- build and run ----------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def build(folder, steps=64, parameters=None):
    """Compile the testbench, naming the parameter file by -P when given."""
    name = f"{Path(parameters).stem}_{steps}" if parameters else f"devmfrx_tb_{steps}"
    binary = folder / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(binary),
               f"-Pdevmfrx_tb.STEPS_PER_PERIOD={steps}"]
    if parameters:
        command.append(f'-Pdevmfrx_tb.PARAMETER_FILE="{parameters}"')
    result = subprocess.run(command + [str(MODEL), str(TESTBENCH)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


def run(binary, out, tone_hz, tone_v=EMF_VOLT, parameters=None, plusargs=None):
    arguments = {"params": parameters, "f_lo": f"{F_LO:.12g}", "tone1_hz": f"{tone_hz:.12g}",
                 "tone1_v": f"{tone_v:.12g}", "start": f"{SETTLE:.12g}",
                 "stop": f"{SETTLE + 1 / F_IF:.12g}", "out": str(out)}
    arguments.update(plusargs or {})
    command = [tool("vvp"), "-n", str(binary)] if binary.suffix == ".vvp" else [str(binary)]
    command += [f"+{name}={value}" for name, value in arguments.items() if value is not None]
    return subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """One testbench binary per step count, shared by the tests of this file."""
    folder = tmp_path_factory.mktemp("compiled")
    binaries = {}

    def binary(steps=64):
        if steps not in binaries:
            binaries[steps] = build(folder, steps)
        return binaries[steps]
    return binary


class Record:
    """The last whole IF period of a testbench table."""

    def __init__(self, path):
        table = read_table(path)
        first, length = last_periods(table, 1 / F_IF, "IF")
        window = slice(first, first + length)
        column = lambda name: table.column(name)[window]
        self.time = column("time")
        self.signals = {
            "emf": column("rf_emf"),
            "rf": column("rf"),
            "i": column("bbi_p") - column("bbi_n"),
            "q": column("bbq_p") - column("bbq_n"),
        }

    def tone(self, name, frequency):
        return phasor(self.signals[name], self.time, frequency)


def simulate(compiled, folder, parameters, tone_hz, tone_v=EMF_VOLT, steps=64):
    out = folder / f"{Path(parameters).stem}_{steps}_{tone_hz:.6g}_{tone_v:.3g}.txt"
    result = run(compiled(steps), out, tone_hz, tone_v, parameters=parameters)
    assert result.returncode == 0, result.stdout + result.stderr
    return Record(out)


def variant(folder, name, base=TYPICAL, values=None, extra=()):
    """Copy of a parameter file with keys replaced (None drops a key) and lines added."""
    values = dict(values or {})
    lines = []
    for line in base.read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=", line)
        if match and match.group(1) in values:
            if values[match.group(1)] is None:
                continue
            line = f"{match.group(1)} = {values[match.group(1)]}"
        lines.append(line)
    path = folder / f"model_{name}.txt"
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def gain_db(record, channel, f_rf):
    return 20 * math.log10(abs(record.tone(channel, abs(f_rf - F_LO))) /
                           abs(record.tone("emf", f_rf)))


# ---- known answer -----------------------------------------------------------
#
# Ideal 25% switches in current mode: the RF current EMF/R_S is commutated, and
# the fundamental of the I switching function, 2 sqrt(2)/pi, mixes it down at
# half amplitude, so |V_I| = z_t sqrt(2)/(pi R_S) |EMF| at +45 degrees.

def test_known_answer_gain(compiled, tmp_path):
    f_rf = F_LO + F_IF
    record = simulate(compiled, tmp_path, IDEAL, f_rf)
    for channel in ("i", "q"):
        assert gain_db(record, channel, f_rf) == pytest.approx(IDEAL_GAIN_DB,
                                                               abs=GAIN_TOLERANCE_DB)

    angle = np.degrees(np.angle(record.tone("i", F_IF) / record.tone("emf", f_rf)))
    assert angle == pytest.approx(45.0, abs=PHASE_TOLERANCE_DEG)

    # the pin is a virtual ground behind ideal switches
    assert abs(record.tone("rf", f_rf)) < 1e-3 * EMF_VOLT


# ---- switch delay -----------------------------------------------------------
#
# Delaying every window by d turns the IF output by 360 f_lo d degrees and
# leaves its size alone. A negative delay opens each window before its edge.

@pytest.mark.parametrize("delay", [-62.5e-12, 62.5e-12], ids=["early", "late"])
def test_switch_delay_turns_output(compiled, tmp_path, delay):
    f_rf = F_LO + F_IF
    reference = simulate(compiled, tmp_path, IDEAL, f_rf)
    path = variant(tmp_path, "delayed", base=IDEAL, values={"delay": delay})
    record = simulate(compiled, tmp_path, path, f_rf)

    assert gain_db(record, "i", f_rf) == pytest.approx(gain_db(reference, "i", f_rf),
                                                       abs=GAIN_TOLERANCE_DB)
    turn = np.degrees(np.angle(record.tone("i", F_IF) / reference.tone("i", F_IF)))
    assert turn == pytest.approx(360 * F_LO * delay, abs=1.0)


# With 66 steps per period the Q edges fall in the middle of a step. A delay of
# 0.75 period ends every window on the next rise of its own phase, so the step
# that holds that rise still belongs to the window of the rise before.

def test_window_running_across_edge(compiled, tmp_path):
    f_rf = F_LO + F_IF
    path = variant(tmp_path, "across", base=IDEAL, values={"delay": 0.75 / F_LO})
    record = simulate(compiled, tmp_path, path, f_rf, steps=66)
    in_phase = gain_db(record, "i", f_rf)
    assert gain_db(record, "q", f_rf) == pytest.approx(in_phase, abs=0.05)
    assert in_phase == pytest.approx(IDEAL_GAIN_DB, abs=GAIN_TOLERANCE_DB)


# ---- I/Q order --------------------------------------------------------------

@pytest.mark.parametrize("f_rf, q_lead_deg", [(F_LO + F_IF, 90.0), (F_LO - F_IF, -90.0)],
                         ids=["above_lo", "below_lo"])
def test_iq_order(compiled, tmp_path, f_rf, q_lead_deg):
    record = simulate(compiled, tmp_path, TYPICAL, f_rf)
    lead = np.degrees(np.angle(record.tone("q", F_IF) / record.tone("i", F_IF)))
    assert lead == pytest.approx(q_lead_deg, abs=PHASE_TOLERANCE_DEG)


# ---- transfer curve ---------------------------------------------------------
#
# The curve follows the roll-off, so the a3 = a5 = 0 run gives the amplitude A
# of its input. For y = A cos, the output holds a3 A^3/4 + 5 a5 A^5/16 at the
# third harmonic, a5 A^5/16 at the fifth and A + 3 a3 A^3/4 + 10 a5 A^5/16 at
# the fundamental.

TRANSFER_EMF = 0.07


def signed_ratio(record, harmonic):
    """Harmonic over fundamental, signed against the fundamental's own phase."""
    fundamental = record.tone("i", F_IF)
    overtone = record.tone("i", harmonic * F_IF)
    return (overtone * abs(fundamental) ** (harmonic - 1) / fundamental ** harmonic).real


@pytest.fixture(scope="module")
def linear_amplitude(compiled, tmp_path_factory):
    folder = tmp_path_factory.mktemp("linear")
    path = variant(folder, "linear", values={"a3": 0, "a5": 0})
    record = simulate(compiled, folder, path, F_LO + F_IF, TRANSFER_EMF)
    return abs(record.tone("i", F_IF)), record


def test_linear_curve_adds_no_harmonics(linear_amplitude):
    amplitude, record = linear_amplitude
    assert 0.5 < amplitude < 1.0
    for harmonic in (3, 5):
        assert abs(signed_ratio(record, harmonic)) < 1e-5


@pytest.mark.parametrize("a3, a5", [(-0.05, 0.0), (0.05, 0.0), (0.0, -0.1)],
                         ids=["a3_negative", "a3_positive", "a5"])
def test_transfer_curve_harmonics(compiled, tmp_path, linear_amplitude, a3, a5):
    amplitude, _ = linear_amplitude
    path = variant(tmp_path, "curve", values={"a3": a3, "a5": a5})
    record = simulate(compiled, tmp_path, path, F_LO + F_IF, TRANSFER_EMF)

    fundamental = 1 + 3 * a3 * amplitude ** 2 / 4 + 10 * a5 * amplitude ** 4 / 16
    third = a3 * amplitude ** 2 / 4 + 5 * a5 * amplitude ** 4 / 16
    fifth = a5 * amplitude ** 4 / 16

    assert signed_ratio(record, 3) == pytest.approx(third / fundamental,
                                                    rel=HARMONIC_TOLERANCE, abs=1e-6)
    assert signed_ratio(record, 5) == pytest.approx(fifth / fundamental,
                                                    rel=HARMONIC_TOLERANCE, abs=1e-6)


def test_transfer_curve_holds_beyond_range(compiled, tmp_path):
    x_max, a3 = 0.5, -0.05
    path = variant(tmp_path, "held", values={"a3": a3, "a5": 0, "x_max": x_max})
    out = tmp_path / "held.txt"
    result = run(compiled(), out, F_LO + F_IF, TRANSFER_EMF, parameters=path)
    assert result.returncode == 0, result.stdout + result.stderr

    table = read_table(out)
    in_phase = table.column("bbi_p") - table.column("bbi_n")
    limit = x_max + a3 * x_max ** 3
    assert in_phase.max() == pytest.approx(limit, rel=1e-9)
    assert in_phase.min() == pytest.approx(-limit, rel=1e-9)


# ---- step convergence -------------------------------------------------------
#
# The typical set converts at 21.15 dB with 64 steps per LO period and
# 21.26 dB with 256.

def test_step_convergence(compiled, tmp_path):
    f_rf = F_LO + F_IF
    coarse = gain_db(simulate(compiled, tmp_path, TYPICAL, f_rf, steps=64), "i", f_rf)
    fine = gain_db(simulate(compiled, tmp_path, TYPICAL, f_rf, steps=256), "i", f_rf)
    assert abs(fine - coarse) < STEP_LIMIT_DB


# ---- parameter file faults --------------------------------------------------

FAULTS = {
    "garbled_value": ({"c_n": "ten"}, (), ["line", "'c_n'", "not a number"]),
    "trailing_text": ({"r_on": "10 ohm"}, (), ["'r_on'", "trailing text 'ohm'"]),
    "missing_key": ({"q": None}, (), ["'q' is missing"]),
    "repeated_key": ({}, ("r_in = 60",), ["'r_in' already set"]),
    "unknown_key": ({}, ("gain = 3",), ["unknown key 'gain'"]),
    "zero_r_on": ({"r_on": 0}, (), ["'r_on' must be positive"]),
    "wide_window": ({"window": 0.5}, (), ["'window' must be below 0.5"]),
    "no_equals": ({}, ("f_n 400e6",), ["expected 'name = value'"]),
    "early_delay": ({"delay": -300e-12}, (), ["'delay' must lie"]),
    "unstable_roll_off": ({"f_n": 20e9}, (), ["f_n = 2e+10 Hz", "unstable"]),
    "negative_inductance": ({"l_in": -1e-9}, (), ["'l_in' must not be negative"]),
}


def assert_stops(result, fragments):
    text = result.stdout + result.stderr
    assert result.returncode != 0, text
    for fragment in fragments:
        assert fragment in text, text


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_parameter_file_fault_stops(compiled, tmp_path, fault):
    values, extra, fragments = FAULTS[fault]
    path = variant(tmp_path, fault, values=values, extra=extra)
    result = run(compiled(), tmp_path / "out.txt", F_LO + F_IF, parameters=path)
    assert_stops(result, [path.name] + fragments)


def test_missing_parameter_file_stops(compiled, tmp_path):
    path = tmp_path / "model_absent.txt"
    result = run(compiled(), tmp_path / "out.txt", F_LO + F_IF, parameters=path)
    assert_stops(result, [path.name, "cannot be opened"])


# ---- file named by parameter ------------------------------------------------

def test_parameter_names_file(compiled, tmp_path):
    f_rf = F_LO + F_IF
    out = tmp_path / "by_parameter.txt"
    result = run(build(tmp_path, parameters=IDEAL), out, f_rf)
    assert result.returncode == 0, result.stdout + result.stderr
    by_plusarg = simulate(compiled, tmp_path, IDEAL, f_rf)
    assert Record(out).tone("i", F_IF) == by_plusarg.tone("i", F_IF)


def test_missing_file_by_parameter_stops(tmp_path):
    path = tmp_path / "model_absent.txt"
    result = run(build(tmp_path, parameters=path), tmp_path / "out.txt", F_LO + F_IF)
    assert_stops(result, [path.name, "cannot be opened"])


def test_parameter_and_plusarg_together_stop(tmp_path):
    result = run(build(tmp_path, parameters=IDEAL), tmp_path / "out.txt", F_LO + F_IF,
                 parameters=TYPICAL)
    assert_stops(result, ["both PARAMETER_FILE", IDEAL.name, TYPICAL.name])


# ---- testbench faults -------------------------------------------------------

PLUSARG_FAULTS = {
    "missing_tone": ({"tone1_v": None}, ["+tone1_v= is missing"]),
    "garbled_lo": ({"f_lo": "1GHz"}, ["+f_lo=1GHz has trailing text"]),
    "lo_mismatch": ({"f_lo": "5e8"}, ["does not match f_lo", TYPICAL.name]),
    "no_parameter_file": ({"params": None}, ["no parameter file"]),
}


@pytest.mark.parametrize("fault", sorted(PLUSARG_FAULTS))
def test_testbench_fault_stops(compiled, tmp_path, fault):
    plusargs, fragments = PLUSARG_FAULTS[fault]
    result = run(compiled(), tmp_path / "out.txt", F_LO + F_IF, parameters=TYPICAL,
                 plusargs=plusargs)
    assert_stops(result, fragments)


# ---- Verilator --------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["model/devmfrx.sv"],
    ["--top-module", "devmfrx_tb", "model/devmfrx.sv", "model/devmfrx_tb.sv"],
], ids=["model", "testbench"])
def test_verilator_lint_clean(arguments):
    result = subprocess.run([tool("verilator"), "--lint-only", "--timing", "-Wall"] + arguments,
                            capture_output=True, text=True, cwd=ROOT)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert "%Warning" not in text and "%Error" not in text, text


def test_verilator_matches_icarus(compiled, tmp_path):
    f_rf = F_LO + F_IF
    result = subprocess.run(
        [tool("verilator"), "--binary", "--timing", "-j", "2", "--top-module", "devmfrx_tb",
         "--Mdir", str(tmp_path / "verilated"), str(MODEL), str(TESTBENCH)],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    out = tmp_path / "verilator.txt"
    result = run(tmp_path / "verilated" / "Vdevmfrx_tb", out, f_rf, parameters=TYPICAL)
    assert result.returncode == 0, result.stdout + result.stderr

    verilated = Record(out).tone("i", F_IF)
    icarus = simulate(compiled, tmp_path, TYPICAL, f_rf).tone("i", F_IF)
    assert abs(verilated - icarus) < 1e-9 * abs(icarus)
