import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from coswake import logic_bench as lb

ROOT = pathlib.Path(__file__).resolve().parents[1]
VDD = 1.8


def word_bits(word):
    return lb.bits_of(word)


# lint

def test_rtl_is_clean_under_verilator_wall():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", str(ROOT / lb.RTL)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stdout + result.stderr
    assert "%Error" not in result.stdout + result.stderr


# ideal correlator

def test_pattern_after_other_bits_wakes_at_its_last_bit():
    bits = [1, 1, 0, 1, 0] + word_bits(lb.PATTERN) + [0, 0, 0]
    assert lb.ideal_matches(bits, lb.PATTERN, 0) == [20]


def test_zero_padded_overlap_wakes_three_bits_early():
    bits = word_bits(0x00FF)
    assert lb.ideal_matches(bits, 0x00FF, 3)[0] == 12
    assert lb.ideal_matches(bits, 0x00FF, 0) == [15]


def test_wrong_bits_against_max_errors():
    bits = word_bits(lb.PATTERN)
    for position in (1, 6, 12):
        bits[position] ^= 1
    assert lb.ideal_matches(bits, lb.PATTERN, 2) == []
    assert lb.ideal_matches(bits, lb.PATTERN, 3) == [15]
    one_wrong = word_bits(lb.PATTERN ^ 0x0100)
    assert lb.ideal_matches(one_wrong, lb.PATTERN, 0) == []
    assert lb.ideal_matches(one_wrong, lb.PATTERN, 1) == [15]


def test_restart_clears_the_window():
    pattern = word_bits(lb.PATTERN)
    bits = pattern + [0, 0, 0] + pattern
    assert lb.ideal_matches(bits, lb.PATTERN, 0) == [15, 34]
    # a reset before bit 6 loses the first pattern only
    assert lb.ideal_matches(bits, lb.PATTERN, 0, restarts=(6,)) == [34]


def test_clock_limits_in_both_directions():
    assert lb.within_limits(word_bits(0x81E4))
    assert not lb.within_limits(word_bits(0x80F2))   # 8 bits between rising edges
    assert not lb.within_limits(word_bits(0xFA48))   # five ones in a row
    assert lb.within_limits(word_bits(lb.PATTERN))


def test_random_bits_stay_within_the_limits():
    rng = np.random.default_rng(3)
    bits = lb.random_bits(rng, 5000)
    assert lb.within_limits(bits)
    assert 0.4 < sum(bits) / len(bits) < 0.6
    assert max(later - earlier for earlier, later in zip(lb.rising_edges(bits), lb.rising_edges(bits)[1:])) == 7


def test_trailing_matches_after_the_checked_bits():
    # a stream that ends on the first 14 bits of the pattern, which two more zeros complete
    bits = [1, 0, 0] + word_bits(lb.PATTERN)[:14]
    assert lb.trailing_matches(bits, lb.PATTERN, 0) == [18]
    assert lb.trailing_matches(word_bits(lb.PATTERN) + [0, 0, 0], lb.PATTERN, 3) == []
    # a match that needs zeros more than 7 bits after the last rising edge
    lone = [1] + [0] * 20
    assert lb.read_bits(lone) == 8
    assert lb.trailing_matches(lone, 0x8000, 0) == [15]


# din edges

def test_edges_of_a_stepped_dout_fall_between_samples():
    t = np.arange(200) * 5e-9
    dout = np.zeros(200)
    dout[40:120] = VDD
    times, levels = lb.din_edges(t, dout, VDD)
    assert list(levels) == [1, 0]
    assert times[0] == pytest.approx(197.5e-9, abs=1e-12)
    assert times[1] == pytest.approx(597.5e-9, abs=1e-12)


def test_edges_of_a_ramp_at_half_supply():
    t = np.linspace(0, 1e-6, 101)
    dout = np.interp(t, [0, 0.2e-6, 0.3e-6, 0.6e-6, 0.8e-6, 1e-6], [0, 0, VDD, VDD, 0, 0])
    times, levels = lb.din_edges(t, dout, VDD)
    assert list(levels) == [1, 0]
    assert times == pytest.approx([0.25e-6, 0.7e-6], abs=1e-12)


def test_dout_that_starts_high_rises_at_its_first_sample():
    t = np.arange(10) * 5e-9
    dout = np.array([VDD] * 4 + [0] * 6)
    times, levels = lb.din_edges(t, dout, VDD)
    assert list(levels) == [1, 0]
    assert times == pytest.approx([0.0, 17.5e-9], abs=1e-12)


def test_edges_need_matching_records():
    with pytest.raises(lb.BenchError):
        lb.din_edges(np.arange(5), np.zeros(4), VDD)


# testbench output

GOOD = """wake 1 66000000
done 1 1
FAIL stream 2: no wake in the window 64.000 us to 68.000 us
done 2 0
summary: 2 streams, 1 wakes, 1 failures
"""


def test_parser_reads_wakes_counts_and_failures():
    results = lb.parse_results(GOOD, 2)
    assert results.wakes == {1: [pytest.approx(66e-6)]}
    assert results.counted == {1: 1, 2: 0}
    assert len(results.failures) == 1 and results.failures[0].startswith("FAIL stream 2")


def test_parser_fails_without_a_summary():
    with pytest.raises(lb.BenchError, match="no summary"):
        lb.parse_results(GOOD.rsplit("summary", 1)[0], 2)


def test_parser_fails_on_a_garbled_line():
    with pytest.raises(lb.BenchError, match="not understood"):
        lb.parse_results(GOOD.replace("done 2 0", "done 2 zero"), 2)
    with pytest.raises(lb.BenchError, match="not understood"):
        lb.parse_results("Error: something\n" + GOOD, 2)


def test_parser_fails_when_counts_disagree():
    with pytest.raises(lb.BenchError):
        lb.parse_results(GOOD, 3)
    with pytest.raises(lb.BenchError):
        lb.parse_results(GOOD.replace("1 failures", "0 failures"), 2)
    with pytest.raises(lb.BenchError):
        lb.parse_results(GOOD.replace("1 wakes", "2 wakes"), 2)


def test_reset_parser():
    assert lb.parse_reset("reset test: 489 clock cycles checked, wake rose 2 times\nunknown_outputs = 3\n") == 3
    with pytest.raises(lb.BenchError):
        lb.parse_reset("reset test: 489 clock cycles checked, wake rose 2 times\n")
    with pytest.raises(lb.BenchError):
        lb.parse_reset("unknown_outputs = 0\nsomething else\n")


def test_lowest_level_stops_at_the_first_level_that_missed():
    end = lb.bit_end(lb.PATTERN_BITS - 1)
    levels = [-36.0, -34.0, -32.0, -30.0]
    missed = {-34.0}
    for order in (levels, levels[::-1]):
        streams = [lb.Stream("sweep", [1], level) for level in order for _ in range(2)]
        wakes = {number: [end + 1e-6] for number, stream in enumerate(streams, 1) if stream.level not in missed}
        results = lb.Results(len(streams), wakes, {}, [])
        assert lb.lowest_wake(streams, results) == -32.0


# Icarus

def ideal_stream(bits, max_errors=0, pattern=lb.PATTERN, rise=0.15e-6, fall=0.9e-6):
    stream = lb.Stream("test", list(bits), -30.0, pattern=pattern, max_errors=max_errors)
    times, levels, level = [], [], 0
    for index, bit in enumerate(bits):
        if bit != level:
            times.append(lb.bit_start(index) + (rise if bit else fall))
            levels.append(bit)
            level = bit
    stream.edge_times, stream.edge_levels = np.array(times), np.array(levels)
    stream.model_errors = 0
    lb.expect(stream)
    return stream


def run_testbench(root, workdir, streams):
    compiled = lb.compile_testbench(root, workdir, lb.TESTBENCH, "tb.vvp")
    return lb.finish_testbench(lb.start_testbench(compiled, workdir, "stimulus", streams))


@pytest.fixture
def faulty_root(tmp_path):
    root = tmp_path / "faulty"
    (root / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / lb.RTL, root / lb.RTL)
    shutil.copytree(ROOT / "benches/logic", root / "benches/logic")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/correlator_distance_below.patch")],
                   cwd=root, check=True)
    return root


def streams_for_testbench():
    pattern = word_bits(lb.PATTERN)
    two_wrong = list(pattern)
    two_wrong[2] ^= 1
    two_wrong[9] ^= 1
    return [ideal_stream(pattern + [0, 0, 0]),
            ideal_stream([1, 0, 0, 1] + pattern + [0, 0, 0], max_errors=1),
            ideal_stream(two_wrong + [0, 0, 0], max_errors=1),
            ideal_stream(two_wrong + [0, 0, 0], max_errors=2)]


def test_testbench_passes_the_rtl_on_clean_streams(tmp_path):
    streams = streams_for_testbench()
    results = run_testbench(ROOT, tmp_path, streams)
    assert results.failures == []
    assert results.counted == {1: 1, 2: 1, 3: 0, 4: 1}
    wake = results.wakes[1][0] - lb.bit_end(15)
    assert 0.3e-6 < wake < 1.5e-6


def test_testbench_flags_a_window_in_the_wrong_place(tmp_path):
    stream = ideal_stream(word_bits(lb.PATTERN) + [0, 0, 0])
    low, high, must = stream.windows[0]
    stream.windows = [(low + lb.model.BIT_PERIOD, high + lb.model.BIT_PERIOD, must)]
    results = run_testbench(ROOT, tmp_path, [stream])
    assert any("outside every window" in line for line in results.failures)
    assert any("no wake in the window" in line for line in results.failures)


def test_testbench_catches_the_planted_fault(faulty_root, tmp_path):
    results = run_testbench(faulty_root, tmp_path, streams_for_testbench())
    # max_errors 0 never wakes, and two wrong bits no longer pass at max_errors 2
    failed = {int(line.split()[2].rstrip(":")) for line in results.failures}
    assert failed == {1, 4}


def test_reset_test_on_the_rtl(tmp_path):
    compiled = lb.compile_testbench(ROOT, tmp_path, lb.RESET_TESTBENCH, "reset.vvp")
    output = lb.run_vvp(compiled)
    assert lb.parse_reset(output) == 0
    assert "wake rose 2 times" in output


def test_reset_test_counts_a_register_without_reset(tmp_path):
    root = tmp_path / "noreset"
    (root / "rtl").mkdir(parents=True)
    shutil.copytree(ROOT / "benches/logic", root / "benches/logic")
    text = (ROOT / lb.RTL).read_text()
    old = ("    always_ff @(posedge clk or negedge run_n)\n        if (!run_n)\n            wake <= 1'b0;\n"
           "        else if (match)")
    assert old in text
    (root / lb.RTL).write_text(text.replace(old, "    always_ff @(posedge clk)\n        if (match)"))
    compiled = lb.compile_testbench(root, tmp_path, lb.RESET_TESTBENCH, "reset.vvp")
    assert lb.parse_reset(lb.run_vvp(compiled)) > 0


def test_compile_error_fails(tmp_path):
    root = tmp_path / "broken"
    (root / "rtl").mkdir(parents=True)
    shutil.copytree(ROOT / "benches/logic", root / "benches/logic")
    (root / lb.RTL).write_text("module cw_correlator(input logic clk) syntax error\n")
    with pytest.raises(lb.BenchError, match="iverilog failed"):
        lb.compile_testbench(root, tmp_path, lb.RESET_TESTBENCH, "reset.vvp")


# the pattern after a preamble

def test_boundary_preambles_sit_at_the_limits():
    run = lb.preamble_bits(lb.BOUNDARY_PREAMBLES["run"])
    gap = lb.preamble_bits(lb.BOUNDARY_PREAMBLES["gap"])
    assert lb.boundary(run) == (lb.LONGEST_RUN, 5)
    assert lb.boundary(gap) == (1, lb.LONGEST_GAP)
    for preamble in (run, gap):
        assert lb.within_limits(preamble + word_bits(lb.PATTERN))


def test_within_limits_sees_across_the_boundary():
    over = lb.preamble_bits(lb.OVER_PREAMBLES["run of 5"])
    assert lb.boundary(over) == (5, 6)
    assert lb.within_limits(over) and lb.within_limits(word_bits(lb.PATTERN))
    assert not lb.within_limits(over + word_bits(lb.PATTERN))
    # one more zero after the gap preamble's last rising edge makes a gap of 8
    longer = lb.preamble_bits(lb.BOUNDARY_PREAMBLES["gap"][1:] + "0")
    assert lb.boundary(longer)[1] == 8
    assert not lb.within_limits(longer + word_bits(lb.PATTERN))


def test_boundary_streams_wake_on_the_last_bit_alone():
    streams = lb.boundary_streams([-10.0], lb.BOUNDARY_PREAMBLES)
    assert len(streams) == 2 * len(lb.CLOCK_ERRORS) * lb.PHASES
    for stream in streams:
        assert lb.within_limits(stream.bits)
        assert stream.last_bit == 10 + lb.PATTERN_BITS - 1
        for max_errors in range(4):
            assert lb.ideal_matches(stream.bits, lb.PATTERN, max_errors) == [stream.last_bit]
    overs = lb.boundary_streams([-10.0], lb.OVER_PREAMBLES, over_limit=True)
    assert not any(lb.within_limits(stream.bits) for stream in overs)


def test_boundary_streams_refuse_a_wrong_preamble():
    with pytest.raises(lb.BenchError, match="clock limits"):
        lb.boundary_streams([-10.0], {"over": lb.OVER_PREAMBLES["run of 5"]})
    with pytest.raises(lb.BenchError, match="clock limits"):
        lb.boundary_streams([-10.0], {"run": lb.BOUNDARY_PREAMBLES["run"]}, over_limit=True)
    with pytest.raises(lb.BenchError, match="short of both"):
        lb.boundary_streams([-10.0], {"short": "1100100011"})
    # a preamble that holds the pattern itself wakes before the pattern's last bit
    with pytest.raises(lb.BenchError, match="before the pattern's last bit"):
        lb.boundary_streams([-10.0], {"early": f"{lb.PATTERN:016b}0111"})
    with pytest.raises(lb.BenchError, match="0 and 1"):
        lb.preamble_bits("11x0")


def test_testbench_wakes_once_after_each_boundary_preamble(tmp_path):
    streams = [ideal_stream(lb.preamble_bits(text) + word_bits(lb.PATTERN) + [0, 0, 0])
               for text in lb.BOUNDARY_PREAMBLES.values()]
    results = run_testbench(ROOT, tmp_path, streams)
    assert results.failures == []
    assert results.counted == {1: 1, 2: 1}
