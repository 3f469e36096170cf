import pathlib
import subprocess

import pytest

from coswake import fold

CASE = (pathlib.Path(__file__).resolve().parent / "cases" / "fold_fingers.spice").read_text()


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(tokens):
    return dict(token.split("=") for token in tokens if "=" in token)


@pytest.fixture(scope="module")
def folded():
    return fold.fold(CASE, "pair")


def test_fingers_with_source_and_drain_swapped_fold(folded):
    text, counts = folded
    devices = instances(text)
    assert "X1" not in devices
    first = params(devices["X0"])
    assert (first["m"], first["mult"]) == ("2", "2")
    # X0 is written drain-first as outn, so its source area is X0's drain side
    assert devices["X0"][1:4] == ["outn", "inp", "tail"]
    assert float(first["ad"]) == pytest.approx((2.9 + 1.45) / 2)
    assert float(first["as"]) == pytest.approx((1.45 + 0.5) / 2)
    assert float(first["ps"]) == pytest.approx((10.29 + 3.0) / 2)


def test_fingers_on_other_nets_or_lengths_stay_apart(folded):
    text, counts = folded
    devices = instances(text)
    assert "m" not in params(devices["X2"])
    assert "m" not in params(devices["X3"])
    assert counts["mosfets"] == 4 and counts["folded_mosfets"] == 3


def test_resistor_ends_fold_but_capacitor_plates_keep_their_order(folded):
    text, counts = folded
    devices = instances(text)
    assert params(devices["X4"])["m"] == "2"
    assert "X6" not in devices and "X5" in devices
    assert "X7" in devices and "X8" in devices
    assert counts["instances"] == 9 and counts["folded"] == 7


def test_wiring_capacitance_is_kept(folded):
    text, _ = folded
    assert "Cw0 inn inp 1.02851e-15" in text and "Cw1 tail vss 3.3e-15" in text
    assert text.splitlines()[-1] == ".ends pair"


@pytest.mark.parametrize("bad", [
    "X9 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l",
    "X9 outp sky130_fd_pr__nfet_01v8_lvt w=10 l=1",
    "X9 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt as=1,45 w=10 l=1",
    "X9 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=2",
    "Cw9 tail vss",
    "R0 tail vss 10",
    "+ w=1",
])
def test_a_garbled_line_fails(bad):
    text = CASE.replace(".ends pair", bad + "\n.ends pair")
    with pytest.raises(fold.FoldError):
        fold.fold(text, "pair")


def test_a_missing_or_other_subcircuit_fails():
    with pytest.raises(fold.FoldError):
        fold.fold(CASE, "other")
    with pytest.raises(fold.FoldError):
        fold.fold(CASE.replace(".ends pair", ""), "pair")
    with pytest.raises(fold.FoldError):
        fold.fold("", "pair")


def test_a_failed_extraction_leaves_no_folded_file(tmp_path):
    stale = tmp_path / "pair.spice"
    stale_folded = tmp_path / "pair.folded.spice"
    stale.write_text(CASE)
    stale_folded.write_text(CASE)

    def failing(command):
        return subprocess.CompletedProcess(command, 1)

    with pytest.raises(fold.FoldError):
        fold.extract_and_fold("signoff/pair.toml", "pair", tmp_path, run=failing)
    assert not stale.exists() and not stale_folded.exists()


def test_a_good_extraction_is_folded(tmp_path):
    def extracting(command):
        assert command == ["signoff", "extract", "-D", "folded=", "--out", str(tmp_path / "pair.logs"),
                           "signoff/pair.toml", "pair"]
        (tmp_path / "pair.spice").write_text(CASE)
        return subprocess.CompletedProcess(command, 0)

    counts = fold.extract_and_fold("signoff/pair.toml", "pair", tmp_path, run=extracting)
    assert counts["folded"] == 7
    assert "m=2 mult=2" in (tmp_path / "pair.folded.spice").read_text()


def test_an_extraction_that_writes_nothing_fails(tmp_path):
    def silent(command):
        return subprocess.CompletedProcess(command, 0)

    with pytest.raises(fold.FoldError):
        fold.extract_and_fold("signoff/pair.toml", "pair", tmp_path, run=silent)
    assert not (tmp_path / "pair.folded.spice").exists()
