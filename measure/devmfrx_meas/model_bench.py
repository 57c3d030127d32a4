# =============================================================================
# model_bench.py: block runs, model runs and the transistor comparison
# =============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import conversion
from .datafile import read_table
from .errors import MeasureError
from .model_params import (common_node_capacitance, input_impedance, parameter_text, rolloff,
                           stepped_phasors, switch_parameters, transfer_curve)
from .tones import check_whole_cycles, last_periods, phasor
from .two_tone import iip3_figures

F_TEST = 10e6
LEVEL_PERIODS = 4
SETTLE_PERIODS = 2
LO_EDGE = 50e-12 / 0.6
SOURCE_OHM = 50.0

CONVERSION_DBM = -50.0
CONVERSION_START = 150e-9
CONVERSION_STOP = 250e-9
TWO_TONE_DBM = -40.0
TWO_TONE_IF = (10e6, 11e6)
TWO_TONE_START = 300e-9
TWO_TONE_STOP = 1300e-9
IIP3_LO = 1e9

ECHO = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^(error|fatal)\b|timestep too small|simulation interrupted|"
                     r"no such vector|singular matrix", re.I | re.M)


# ---- simulator calls --------------------------------------------------------

class Runs:
    def __init__(self, root, folder, header, netlist, minutes=25):
        self.root = Path(root)
        self.folder = Path(folder).resolve()
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.seconds = minutes * 60
        for path, label in ((self.header, "SIGNOFF_HEADER"), (self.netlist, "SIGNOFF_NETLIST")):
            if not path.is_file():
                raise MeasureError(f"{label} file {path} not found")

    def _run(self, command, log_name):
        environment = dict(os.environ, ROOT=str(self.root),
                           SIGNOFF_HEADER=str(self.header), SIGNOFF_NETLIST=str(self.netlist))
        log = self.folder / log_name
        try:
            finished = subprocess.run(command, cwd=self.folder, env=environment,
                                      stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                      text=True, timeout=self.seconds)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{log_name}: {command[0]} ran past {self.seconds} s") from None
        log.write_text(finished.stdout)
        if finished.returncode != 0:
            raise MeasureError(f"{log_name}: {command[0]} exited with {finished.returncode}")
        return finished.stdout

    def spice(self, name, deck, parameters=None, overrides=None):
        """Run a bench deck under the corner's header and cells, with parameters.

        Parameters come ahead of the deck; overrides follow it, so they
        replace the deck's own defaults.
        """
        lines = [f"* model bench: {name}",
                 f".include {self.header}",
                 f".include {self.netlist}"]
        for key, value in (parameters or {}).items():
            lines.append(f".param {key} = {value:.12g}")
        lines.append(f".include {self.root / deck}")
        for key, value in (overrides or {}).items():
            lines.append(f".param {key} = {value:.12g}")
        lines.append(".end")
        wrapper = self.folder / f"{name}.sp"
        wrapper.write_text("\n".join(lines) + "\n")
        output = self._run(["ngspice", "-b", wrapper.name], f"{name}.log")
        failure = FAILURE.search(output)
        if failure:
            raise MeasureError(f"{name}.log: ngspice reports '{failure.group(0)}'")
        return output

    def model(self, name, parameters, tones, start, stop, steps=64):
        """Compile and run the model's testbench; returns the record's table."""
        binary = self.folder / f"{name}.vvp"
        sources = [self.root / "model" / "devmfrx.sv", self.root / "model" / "devmfrx_tb.sv"]
        self._run(["iverilog", "-g2012", "-o", str(binary),
                   f"-Pdevmfrx_tb.STEPS_PER_PERIOD={steps}"] + [str(path) for path in sources],
                  f"{name}.compile.log")
        arguments = [f"+params={parameters}", f"+f_lo={tones['f_lo']:.12g}",
                     f"+start={start:.12g}", f"+stop={stop:.12g}", f"+out={name}.dat"]
        for index, (frequency, amplitude) in enumerate(tones["tones"], 1):
            arguments += [f"+tone{index}_hz={frequency:.12g}", f"+tone{index}_v={amplitude:.12g}"]
        self._run(["vvp", "-n", str(binary)] + arguments, f"{name}.log")
        return read_table(self.folder / f"{name}.dat")


def echoed(output, names, label):
    values = {}
    for line in output.splitlines():
        match = ECHO.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{label}: {match.group(1)} is '{match.group(2)}'") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{label}: {', '.join(missing)} not printed")
    return values


def emf_amplitude(p_dbm):
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (p_dbm / 10))


# ---- parameters from the block runs -----------------------------------------

def block_parameters(runs, f_lo):
    tia_log = runs.spice("model_tia", "benches/model_tia.sp")
    point = echoed(tia_log, ["v_bb", "v_cm", "zin_re", "zin_im"], "model_tia")

    ac = read_table(runs.folder / "model_tia_ac.dat")
    shape = rolloff(ac.column("frequency"),
                    ac.column("gain_re") + 1j * ac.column("gain_im"), F_TEST)
    tia_input = input_impedance(point["zin_re"], point["zin_im"], F_TEST)

    tran = read_table(runs.folder / "model_tia_tran.dat")
    levels = stepped_phasors(tran.column("time"),
                             {"out": tran.column("out_d"), "bb": tran.column("bb_d"),
                              "emf": tran.column("emf_d")},
                             F_TEST, LEVEL_PERIODS, SETTLE_PERIODS)
    curve = transfer_curve(levels, shape["a0"])

    switch_log = runs.spice("model_switch", "benches/model_switch.sp", {"v_bb": point["v_bb"]})
    capacitors = echoed(switch_log, ["c_n", "c_dc", "c_series"], "model_switch")
    c_x = common_node_capacitance(capacitors.pop("c_series"), capacitors["c_dc"])
    sweep = read_table(runs.folder / "model_switch_dc.dat")
    gate = read_table(runs.folder / "model_switch_tran.dat")
    switch = switch_parameters(sweep.column("gate"), sweep.column("conductance"),
                               gate.column("time"), gate.column("g0"), f_lo, LO_EDGE / 2)

    values = {"f_lo": f_lo, **switch, **capacitors, "c_x": c_x, **tia_input,
              "z_t": shape["a0"] * tia_input["r_in"], "f_n": shape["f_n"], "q": shape["q"],
              "a3": curve["a3"], "a5": curve["a5"], "x_max": curve["x_max"],
              "v_cm": point["v_cm"]}
    return values, curve["slope"]


# ---- model and transistor gains ---------------------------------------------

def model_gain(table, f_lo, f_if):
    first, length = last_periods(table, 1.0 / f_if, "IF")
    check_whole_cycles(table, length, [("IF tone", f_if), ("RF tone", f_lo + f_if)])
    window = slice(first, first + length)
    time = table.column("time")[window]
    pin = phasor(table.column("rf")[window], time, f_lo + f_if)
    output = phasor(table.column("bbi_p")[window] - table.column("bbi_n")[window], time, f_if)
    if abs(pin) == 0 or abs(output) == 0:
        raise MeasureError(f"{table.path.name}: no tone at the pin or at the I output")
    return 20 * math.log10(abs(output) / abs(pin))


# The agreement row needs the gain alone, within far less than its 1 dB, so
# the whole receiver runs with the 20 ps step limit, about a quarter faster.
RECEIVER_STEP = 20e-12


def transistor_gain(runs):
    runs.spice("model_receiver", "benches/conversion.sp", overrides={"t_step_max": RECEIVER_STEP})
    figures = dict(conversion.measure(read_table(runs.folder / "conversion.dat")))
    return figures["gain_db"]


def figures(root, folder, header, netlist, f_lo, transistors=True):
    """Model figures, with the whole receiver's gain beside them if transistors."""
    runs = Runs(root, folder, header, netlist)
    values, slope = block_parameters(runs, f_lo)
    parameters = folder / "devmfrx_model.txt"
    parameters.write_text(parameter_text(
        values, f"Written by the model bench from block runs at {os.environ.get('SIGNOFF_CORNER', 'one corner')}"))

    tone = runs.model("model_tone", parameters.name,
                      {"f_lo": f_lo, "tones": [(f_lo + F_TEST, emf_amplitude(CONVERSION_DBM))]},
                      CONVERSION_START, CONVERSION_STOP + 2e-9)
    gain_model = model_gain(tone, f_lo, F_TEST)
    result = [("gain_db", gain_model)]

    if transistors:
        gain_transistor = transistor_gain(runs)
        result += [
            ("transistor_gain_db", gain_transistor),
            ("gain_error_db", abs(gain_model - gain_transistor)),
        ]

    if transistors and abs(f_lo - IIP3_LO) < 1.0:
        amplitude = emf_amplitude(TWO_TONE_DBM)
        pair = runs.model("model_two_tone", parameters.name,
                          {"f_lo": f_lo, "tones": [(f_lo + TWO_TONE_IF[0], amplitude),
                                                   (f_lo + TWO_TONE_IF[1], amplitude)]},
                          0.0, TWO_TONE_STOP)
        time = pair.column("time")
        step = pair.time_step()
        window = (time > TWO_TONE_START - step / 2) & (time < TWO_TONE_STOP - step / 2)
        two_tone = dict(iip3_figures(
            time[window], (pair.column("bbi_p") - pair.column("bbi_n"))[window],
            pair.column("rf")[window], f_lo, f_lo + TWO_TONE_IF[0], f_lo + TWO_TONE_IF[1],
            TWO_TONE_DBM))
        result += [("iip3_dbm", two_tone["iip3_dbm"]), ("im3_dbc", two_tone["im3_dbc"])]

    result += [
        ("r_on_ohm", values["r_on"]),
        ("window_pct", 100 * values["window"]),
        ("delay_ps", 1e12 * values["delay"]),
        ("c_dc_pf", 1e12 * values["c_dc"]),
        ("c_x_pf", 1e12 * values["c_x"]),
        ("c_n_pf", 1e12 * values["c_n"]),
        ("r_in_ohm", values["r_in"]),
        ("l_in_nh", 1e9 * values["l_in"]),
        ("z_t_kohm", 1e-3 * values["z_t"]),
        ("f_n_mhz", 1e-6 * values["f_n"]),
        ("q", values["q"]),
        ("a3_per_v2", values["a3"]),
        ("a5_per_v4", values["a5"]),
        ("x_max_v", values["x_max"]),
        ("curve_slope", slope),
    ]
    return result
