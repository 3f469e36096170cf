from coswake import plots


def test_plot_refuses_a_trace_with_missing_columns(tmp_path):
    trace = tmp_path / "rx_trace.csv"
    trace.write_text("time,envelope,difference\n" + "0,0,0\n" * 200)
    assert plots.main([str(trace), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_plot_refuses_a_missing_trace(tmp_path):
    assert plots.main([str(tmp_path / "none.csv"), str(tmp_path / "out.png")]) == 1
