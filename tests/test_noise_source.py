# =============================================================================
# test_noise_source.py: the noise bench's source resistors at 290 K
# =============================================================================

# The estimated NF divides by the noise of the source resistors rs_p and rs_n
# of benches/mixer_source.inc, so their noise must be 4 k 290 K R at every
# corner. Each resistor is read alone by .noise, with the control lines that
# the noise bench runs before its first noise analysis, under the compatibility
# mode that the benches run in.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "benches" / "mixer_source.inc"
NOISE_DECKS = [ROOT / "benches" / name for name in ("noise.sp", "nf_sweep.sp", "noise_shares.sp")]

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CORNER_TEMPS = {"tt": 27, "ss_hot": 85, "ss_cold": -40}


def source_lines(text):
    """Return the rs_p and rs_n lines of a source file, each with its resistance."""
    lines = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("rs_p", "rs_n"):
            if fields[0] in lines:
                raise ValueError(f"{fields[0]} is given twice")
            lines[fields[0]] = (line, float(fields[3]))
    if set(lines) != {"rs_p", "rs_n"}:
        raise ValueError("the source must hold rs_p and rs_n")
    return lines


def control_before_noise(text):
    """Return the lines that a deck's .control runs before its first noise analysis."""
    body = text.split(".control", 1)
    if len(body) != 2:
        raise ValueError("the deck has no .control section")
    lines = []
    for line in body[1].splitlines():
        if line.strip().startswith("noise "):
            return lines
        lines.append(line)
    raise ValueError("the deck runs no noise analysis")


def source_kelvin(folder, source_text, control, temp):
    """Noise temperatures of rs_p and rs_n read alone by .noise at a circuit temperature."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")
    lines = source_lines(source_text)
    # Only op and the source's own control lines reach this deck.
    kept = [line for line in control
            if line.strip() == "op" or re.match(r"\s*source \$ROOT/benches/\S+\.ctl\s*$", line)]
    kept = [line.replace("$ROOT", str(ROOT)) for line in kept]
    deck = "\n".join([
        "* the noise bench's source resistors alone",
        "vsig_p   sig_p    0        dc 0 ac 1",
        "vsig_n   sig_n    0        dc 0 ac 1",
        *(line for line, _ in lines.values()),
        f".temp {temp}",
        ".control",
        *kept,
        "noise v(src_p,src_n) vsig_p lin 1 1meg 1meg 1",
        "setplot noise1",
        f"let kelvin_p = onoise_rs_p^2 / (4 * {BOLTZMANN} * {lines['rs_p'][1]})",
        f"let kelvin_n = onoise_rs_n^2 / (4 * {BOLTZMANN} * {lines['rs_n'][1]})",
        "echo kelvin_p = $&kelvin_p",
        "echo kelvin_n = $&kelvin_n",
        ".endc",
        ".end",
    ]) + "\n"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (folder / "source.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "source.sp"], cwd=folder, text=True,
                            capture_output=True, timeout=60)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed:\n{result.stdout}{result.stderr}")
    figures = dict(re.findall(r"^(kelvin_[pn]) = (\S+)$", result.stdout, re.MULTILINE))
    if set(figures) != {"kelvin_p", "kelvin_n"}:
        raise RuntimeError(f"ngspice printed no noise temperature:\n{result.stdout}")
    return float(figures["kelvin_p"]), float(figures["kelvin_n"])


# ---- the bench's own source ------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold"])
def test_source_is_at_290_kelvin(tmp_path, corner):
    control = control_before_noise((ROOT / "benches" / "noise.sp").read_text())
    for kelvin in source_kelvin(tmp_path, SOURCE.read_text(), control, CORNER_TEMPS[corner]):
        assert kelvin == pytest.approx(290, rel=0.01)


def test_every_noise_deck_runs_the_same_control(tmp_path):
    first = control_before_noise(NOISE_DECKS[0].read_text())
    wanted = [line.strip() for line in first if "source" in line or line.strip() == "op"]
    for deck in NOISE_DECKS[1:]:
        lines = control_before_noise(deck.read_text())
        assert [line.strip() for line in lines if "source" in line or line.strip() == "op"] == wanted


# ---- the reading itself ------------------------------------------------------

def test_reading_follows_the_circuit_temperature(tmp_path):
    # A plain resistor with no control lines is at the circuit temperature.
    text = "rs_p sig_p src_p 200\nrs_n sig_n src_n 200\n"
    cold = source_kelvin(tmp_path, text, ["op"], -40)
    hot = source_kelvin(tmp_path, text, ["op"], 85)
    assert cold == pytest.approx((-40 + KELVIN, -40 + KELVIN), rel=0.002)
    assert hot == pytest.approx((85 + KELVIN, 85 + KELVIN), rel=0.002)


def test_reading_tells_the_two_resistors_apart(tmp_path):
    # rs_n is 900 K above the circuit and half the resistance, rs_p at it.
    text = "rs_p sig_p src_p 200\nrs_n sig_n src_n 100 dtemp=900\n"
    kelvin_p, kelvin_n = source_kelvin(tmp_path, text, ["op"], 27)
    assert kelvin_p == pytest.approx(27 + KELVIN, rel=0.002)
    assert kelvin_n == pytest.approx(927 + KELVIN, rel=0.002)


def test_missing_resistor_fails():
    with pytest.raises(ValueError):
        source_lines("rs_p sig_p src_p 200\n")


def test_repeated_resistor_fails():
    with pytest.raises(ValueError):
        source_lines("rs_p sig_p src_p 200\nrs_n sig_n src_n 200\nrs_p a b 200\n")


def test_deck_without_noise_fails():
    with pytest.raises(ValueError):
        control_before_noise(".control\nop\nac dec 1 1meg 10meg\n.endc\n")


def test_garbled_source_fails(tmp_path):
    with pytest.raises(RuntimeError):
        source_kelvin(tmp_path, "rs_p sig_p src_p 200 garbled\nrs_n sig_n src_n 200\n", ["op"], 27)
