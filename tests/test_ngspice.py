import pytest

from coswake.ngspice import NgSpice, SimulationError


@pytest.fixture(scope="module")
def spice():
    return NgSpice()


def deck(tmp_path, name, body):
    path = tmp_path / name
    path.write_text(f"{name}\n{body}\n.end\n")
    return path


def test_divider_operating_point(spice, tmp_path):
    spice.load(deck(tmp_path, "divider", "v1 a 0 1.8\nr1 a b 3k\nr2 b 0 1k"))
    spice.command("op")
    assert spice.vector("v(b)")[0] == pytest.approx(0.45)


def test_sweep_vector_length(spice, tmp_path):
    spice.load(deck(tmp_path, "sweep", "v1 a 0 0\nr1 a b 1k\nr2 b 0 1k"))
    spice.command("dc v1 0 1 0.1")
    assert len(spice.vector("v(b)")) == 11
    assert spice.vector("v(b)")[-1] == pytest.approx(0.5)


def test_unknown_source_fails(spice, tmp_path):
    spice.load(deck(tmp_path, "unknown", "v1 a 0 1\nr1 a 0 1k"))
    with pytest.raises(SimulationError):
        spice.command("dc vnone 0 1 0.1")


def test_missing_vector_fails(spice, tmp_path):
    spice.load(deck(tmp_path, "missing", "v1 a 0 1\nr1 a 0 1k"))
    spice.command("op")
    with pytest.raises(SimulationError, match="no vector"):
        spice.vector("v(nowhere)")


def test_second_instance_refused(spice):
    with pytest.raises(SimulationError):
        NgSpice()
