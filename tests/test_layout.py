import pathlib
import sys

import gdstk
import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import cw_detpair  # noqa: E402
import cw_gain1  # noqa: E402


@pytest.fixture(scope="module")
def cells():
    pair = cw_detpair.detpair()
    return pair, cw_gain1.gain1(cw_detpair.port_heights(pair))


def test_every_vertex_is_on_the_grid(cells):
    for sheet in cells:
        points = np.concatenate([polygon.points for polygon in sheet.cell.polygons])
        steps = points / 0.005
        assert np.abs(steps - np.round(steps)).max() < 1e-6, sheet.cell.name


def test_gain1_inputs_meet_the_detector_outputs(cells):
    pair, gain1 = cells
    outputs = {label.text: label.origin for label in pair.cell.labels}
    inputs = {label.text: label.origin for label in gain1.cell.labels}
    assert inputs["inp"][1] == pytest.approx(outputs["det_sig"][1])
    assert inputs["inn"][1] == pytest.approx(outputs["det_rep"][1])
    assert inputs["inp"][1] != pytest.approx(inputs["inn"][1])


def test_every_port_is_labelled(cells):
    ports = {
        "cw_detpair": {"vdd", "vss", "rf_in", "rf_bias", "rep_gate", "det_sig", "det_rep", "vbn"},
        "cw_gain1": {"vdd", "vss", "inp", "inn", "outp", "outn", "vbn", "vbnc"},
    }
    for sheet in cells:
        assert ports[sheet.cell.name] <= {label.text for label in sheet.cell.labels}


ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = sorted(path.stem for path in (ROOT / "layout").glob("cw_*.py"))


def schematic_ports(cell):
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return set(line.split()[2:])
    raise AssertionError(f"no .subckt in cells/{cell}.sp")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    cells = {}
    for name in CELLS:
        module = __import__(name)
        assert module.main(["layout", str(folder)]) == 0
        cells[name] = next(cell for cell in gdstk.read_gds(folder / f"{name}.gds").cells if cell.name == name)
    return cells


def test_every_cell_has_a_script_and_a_schematic():
    assert {"cw_bias", "cw_detpair", "cw_trimdac", "cw_gain1", "cw_gain2", "cw_comparator"} <= set(CELLS)
    for name in CELLS:
        assert (ROOT / "cells" / f"{name}.sp").is_file()
        assert (ROOT / "signoff" / f"{name}.toml").is_file()


@pytest.mark.parametrize("name", CELLS)
def test_drawn_cell_is_on_the_grid_with_every_port_labelled(drawn, name):
    cell = drawn[name]
    points = np.concatenate([polygon.points for polygon in cell.polygons])
    steps = points / 0.005
    assert np.abs(steps - np.round(steps)).max() < 1e-6
    assert schematic_ports(name) <= {label.text for label in cell.labels}
