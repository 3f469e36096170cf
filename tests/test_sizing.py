import pytest

from coswake import sizing


def test_every_sized_device_is_in_its_cell():
    rows = list(sizing.rows())
    assert len(rows) == len(sizing.DEVICES)


@pytest.mark.parametrize("row", list(sizing.rows()), ids=lambda row: f"{row['device'].cell}.{row['device'].name}")
def test_table_width_matches_the_cell(row):
    # The cells are drawn from these targets, so a cell edited without its sizing shows here.
    assert row["table_width"] == pytest.approx(row["cell_width"], rel=0.35)


def test_missing_device_fails(monkeypatch):
    monkeypatch.setattr(sizing, "DEVICES", [sizing.Device("cw_gain1", "XM99", "nfet_01v8_lvt", "none",
                                                          1e-6, 20, 1, "none")])
    with pytest.raises(KeyError):
        list(sizing.rows())


def test_wrong_flavour_fails(monkeypatch):
    monkeypatch.setattr(sizing, "DEVICES", [sizing.Device("cw_gain1", "XM1", "nfet_01v8", "pair",
                                                          1e-6, 20, 1.5, "none")])
    with pytest.raises(ValueError):
        list(sizing.rows())
