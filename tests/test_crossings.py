import pytest

from coswake import crossings

SIM_OUTPUT = """supply fast_hot_low_supply: trim_code=39, supply_edges=0, excursion_mv=0.3848
Not a sign-off. Schematic of cw_bias, cw_detpair; runs in build/crossings/supply/spec
"""


def test_summary_figures():
    figures = crossings.parse_summary(SIM_OUTPUT, "supply", "fast_hot_low_supply")
    assert figures == {"trim_code": 39.0, "supply_edges": 0.0, "excursion_mv": 0.3848}


def test_summary_negative_and_exponent():
    text = "offset slow_low_passives: trimmed_mv=-0.0080302, held_mv=1.2e-02\n"
    figures = crossings.parse_summary(text, "offset", "slow_low_passives")
    assert figures == {"trimmed_mv": -0.0080302, "held_mv": 0.012}


def test_summary_of_a_failed_run_fails():
    text = 'cmrr slow_cold_typical: ngspice: Error: RHS "x" invalid; see run.log\n'
    with pytest.raises(ValueError, match="Error"):
        crossings.parse_summary(text, "cmrr", "slow_cold_typical")
    with pytest.raises(ValueError, match="no figures"):
        crossings.parse_summary(SIM_OUTPUT, "supply", "slow_cold_typical")


def test_limits_follow_includes(tmp_path):
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "a"\nfigure = "cmrr.cmrr_dc_db"\nmin = 60\n'
        '[[spec]]\nname = "b"\nfigure = "offset.untrimmed_mv"\nstretch = true\n')
    (tmp_path / "top.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n'
        '[[spec]]\nname = "c"\nfigure = "supply.supply_edges"\nmin = 0\nmax = 0\n')
    bounds = crossings.limits(tmp_path / "top.toml")
    assert bounds == {"cmrr.cmrr_dc_db": (60, None), "supply.supply_edges": (0, 0)}


def test_table_marks_a_figure_outside_its_row_and_a_failed_run():
    bounds = {"supply.supply_edges": (0, 0), "cmrr.cmrr_dc_db": (60, None)}
    results = {
        ("supply", "fast"): {"supply_edges": 0.0, "excursion_mv": 0.38},
        ("supply", "slow"): {"supply_edges": 2.0, "excursion_mv": -3.3},
        ("cmrr", "fast"): {"cmrr_dc_db": 88.0},
        ("cmrr", "slow"): "cmrr at slow: signoff sim printed no figures",
    }
    text, failures = crossings.table(results, bounds)
    lines = text.splitlines()
    assert lines[0] == "| bench | figure | limit | fast | slow |"
    assert "| supply | supply_edges | 0 | 0 | 2 * |" in lines
    assert "| supply | excursion_mv | reported | 0.38 | -3.3 |" in lines
    assert "| cmrr | cmrr_dc_db | at least 60 | 88 | failed |" in lines
    assert failures == 2


def test_limit_on_both_sides():
    assert crossings.judge(0.39, (-0.4, 0.4))
    assert not crossings.judge(-0.41, (-0.4, 0.4))
    assert crossings.describe((-0.4, 0.4)) == "-0.4 to 0.4"
    assert crossings.describe((None, 40)) == "at most 40"
