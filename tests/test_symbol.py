# =============================================================================
# test_symbol.py: the macro's xschem symbol against the SPICE top level
# =============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "place_devmfrx.sch"


def subckt_ports(text, name):
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise AssertionError(f"no .subckt {name}")


def netlist(folder, schematic):
    xschemrc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/xschem/xschemrc"
    if shutil.which("xschem") is None or not xschemrc.is_file():
        pytest.fail("xschem or the kit's xschemrc is missing")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc),
                    "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}",
                    "-o", str(folder), str(schematic)],
                   capture_output=True, text=True, timeout=120)
    result = folder / (schematic.stem + ".spice")
    if not result.is_file():
        pytest.fail(f"xschem wrote no netlist of {schematic.name}")
    return result.read_text()


def test_symbol_pins_follow_the_top_level(tmp_path):
    text = netlist(tmp_path, CASE)
    instance = next(line.split() for line in text.splitlines() if line.startswith("xrx "))
    assert instance[-1] == "devmfrx"
    ports = subckt_ports((ROOT / "spice" / "devmfrx.spice").read_text(), "devmfrx")
    # Each pin is labelled with its own name, so the nets must come out in port order.
    assert instance[1:-1] == ports


def test_symbol_netlist_is_the_top_level(tmp_path):
    text = netlist(tmp_path, CASE)
    includes = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]
    assert [Path(path).resolve() for path in includes] == [ROOT / "spice" / "devmfrx.spice"]


def test_swapped_labels_are_seen(tmp_path):
    swapped = tmp_path / "swapped.sch"
    swapped.write_text(CASE.read_text().replace("lab=bbi_p}", "lab=TMP}")
                       .replace("lab=bbi_n}", "lab=bbi_p}").replace("lab=TMP}", "lab=bbi_n}"))
    folder = tmp_path / "out"
    folder.mkdir()
    instance = next(line.split() for line in netlist(folder, swapped).splitlines()
                    if line.startswith("xrx "))
    ports = subckt_ports((ROOT / "spice" / "devmfrx.spice").read_text(), "devmfrx")
    assert instance[1:-1] != ports
