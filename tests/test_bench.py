from coswake import bench


def test_compose_adds_header_and_drops_control(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include $ROOT/cells/top.sp\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    out = tmp_path / "out.cir"
    bench.compose(deck, "/h/header.spice", "/h/cells.spice", "/project", out)
    lines = out.read_text().splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == ".include /h/cells.spice"
    assert ".include /project/cells/top.sp" in lines
    assert "r1 a 0 1k" in lines
    assert not any(line.startswith((".control", ".endc", "print")) for line in lines)
    assert lines[-1] == ".end"


def test_major_carries_cover_each_upper_bit():
    # 31 to 32 is the MSB carry; every bit from the third up has its carries listed
    assert 31 in bench.MAJOR_CARRIES
    assert {15, 47} <= set(bench.MAJOR_CARRIES)
    assert all((code + 1) % 8 == 0 for code in bench.MAJOR_CARRIES)



def test_trace_holds_window_means_on_a_uniform_grid(tmp_path):
    import numpy as np
    t = np.linspace(0.0, 1e-6, 100001)
    ramp = t * 1e6
    carrier = 2.0 + 5.0 * np.sin(2 * np.pi * 433.92e6 * t)
    path = tmp_path / "rx_trace.csv"
    bench.write_trace(path, t, ramp, carrier, -ramp, step=20e-9)
    assert path.read_text().splitlines()[0] == "time,envelope,difference,dout"
    data = np.loadtxt(path, delimiter=",", skiprows=1)
    assert len(data) == 50
    assert np.allclose(data[:, 0], np.arange(50) * 20e-9 + 10e-9)
    # a ramp's mean over a window is its value at the window's centre
    assert np.allclose(data[:, 1], data[:, 0] * 1e6)
    assert np.allclose(data[:, 3], -data[:, 0] * 1e6)
    # the carrier averages out instead of aliasing
    assert np.all(np.abs(data[:, 2] - 2.0) < 0.2)


def test_window_means_remove_the_carrier():
    import numpy as np
    t = np.linspace(0.0, 1e-6, 200001)
    values = 11.7e-3 + 5e-3 * np.sin(2 * np.pi * 433.92e6 * t)
    values[t > 0.5e-6] += 0.4e-3
    centres, means = bench.window_means(t, values, 100e-9)
    assert np.allclose(centres, np.arange(10) * 100e-9 + 50e-9)
    assert np.allclose(means[:5], 11.7e-3, atol=5e-5)
    assert np.allclose(means[5:], 12.1e-3, atol=5e-5)


def test_step_windows_hold_whole_periods_of_the_first_bit():
    on, before = bench.step_windows()
    # carrier on from 1.02 to 5 us, settled from 2 us
    assert 2e-6 <= on[0] < on[1] <= 5e-6
    periods = (on[1] - on[0]) * bench.CARRIER
    assert abs(periods - round(periods)) < 1e-6
    assert periods > 1000
    # idle level before the first bit
    assert before[1] <= bench.SEGMENT_START
