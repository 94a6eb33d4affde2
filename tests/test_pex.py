"""Preparation of the extracted first integrator for simulation"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import pex  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def prepare(tmp_path, text=None):
    source = CASES / "pex_magic.spice"
    if text is not None:
        source = tmp_path / "magic.spice"
        source.write_text(text)
    target = tmp_path / "pex.spice"
    status = pex.main(str(source), str(target), str(CASES / "pex_schematic.sp"))
    return status, target


def test_units_return_to_the_generic_model(tmp_path):
    status, target = prepare(tmp_path)
    assert status == 0
    text = target.read_text()
    assert "sky130_fd_pr__res_high_po w=1.41 l=53.07" in text
    assert "sky130_fd_pr__res_high_po w=0.35 l=50" in text
    assert "res_high_po_1p41" not in text.split("\n", 1)[1]
    assert "C0 vgp fbn 0.38f" in text
    assert "sky130_fd_pr__cap_mim_m3_1 l=33.39 w=33.39" in text


def test_fingers_merge_into_one_device(tmp_path):
    status, target = prepare(tmp_path)
    assert status == 0
    devices = [line for line in target.read_text().splitlines() if line.startswith("X") and "nfet" in line]
    assert len(devices) == 2
    merged = next(line for line in devices if "l=0.15" in line)
    assert merged.split()[1:5] == ["a_1#", "vgp", "fbn", "vss"]
    assert "w=8 " in merged and "nf=2 " in merged
    assert "ad=4.64 " in merged and "as=2.32 " in merged
    assert "pd=32.58 " in merged and "ps=17.16" in merged
    assert "nf=1 " in next(line for line in devices if "l=0.5" in line)


def test_ports_take_the_schematic_order(tmp_path):
    status, target = prepare(tmp_path)
    assert status == 0
    assert ".subckt integrator1 inp vgp fbn vss" in target.read_text()


def test_a_missing_port_fails(tmp_path):
    text = (CASES / "pex_magic.spice").read_text().replace("+ fbn\n", "")
    status, target = prepare(tmp_path, text)
    assert status == 1
    assert not target.exists()


def test_a_netlist_without_units_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "pex_magic.spice").read_text().splitlines()
                     if "res_high_po" not in line)
    status, _ = prepare(tmp_path, text)
    assert status == 1


def test_an_unknown_cell_fails(tmp_path):
    text = (CASES / "pex_magic.spice").read_text().replace("integrator1", "integrator9")
    status, _ = prepare(tmp_path, text)
    assert status == 1
