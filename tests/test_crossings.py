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


def test_rows_keep_signoff_verdicts_only():
    text = ("noise tt: detector_out_uv=44.23\n"
            "row noise, met on the schematic: 44.23 uV rms (at most 60) at tt\n"
            "Not a sign-off.\n")
    assert crossings.rows(text) == ["row noise, met on the schematic: 44.23 uV rms (at most 60) at tt"]


def test_table_lists_figures_and_a_failed_run():
    results = {
        ("supply", "fast"): {"supply_edges": 0.0, "excursion_mv": 0.38},
        ("supply", "slow"): {"supply_edges": 2.0, "excursion_mv": -3.3},
        ("cmrr", "fast"): {"cmrr_dc_db": 88.0},
        ("cmrr", "slow"): "cmrr at slow: signoff sim printed no figures",
    }
    text, failures = crossings.table(results)
    lines = text.splitlines()
    assert lines[0] == "| bench | figure | fast | slow |"
    assert "| supply | supply_edges | 0 | 2 |" in lines
    assert "| supply | excursion_mv | 0.38 | -3.3 |" in lines
    assert "| cmrr | cmrr_dc_db | 88 | failed |" in lines
    assert failures == 1
