import pytest

from coswake import measure, post


def write(path, text):
    path.write_text(text)
    return path


def test_phasors_known_file(tmp_path):
    path = write(tmp_path / "cm.txt",
                 " frequency v(det_sig) v(det_sig) v(det_rep) v(det_rep) v(g1p) v(g1p) v(g1n) v(g1n)\n"
                 " 1.0e+00 1.0 0.0 0.5 -0.25 2.0 1.0 -3.0 0.5\n")
    values = post.read_phasors(path)
    assert values["v(det_sig)"] == 1.0
    assert values["v(det_rep)"] == complex(0.5, -0.25)
    assert values["v(g1n)"] == complex(-3.0, 0.5)


def test_phasors_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="was not written"):
        post.read_phasors(tmp_path / "absent.txt")


def test_phasors_garbled_number_fails(tmp_path):
    path = write(tmp_path / "bad.txt", " frequency v(a) v(a)\n 1.0 nan? 0.0\n")
    with pytest.raises(measure.MeasurementError):
        post.read_phasors(path)


def test_phasors_real_column_fails(tmp_path):
    path = write(tmp_path / "real.txt", " frequency v(a) v(b)\n 1.0 1.0 2.0\n")
    with pytest.raises(measure.MeasurementError, match="complex pair"):
        post.read_phasors(path)


def test_phasors_two_frequencies_fail(tmp_path):
    path = write(tmp_path / "two.txt", " frequency v(a) v(a)\n 1.0 1.0 0.0\n 2.0 1.0 0.0\n")
    with pytest.raises(measure.MeasurementError, match="one frequency"):
        post.read_phasors(path)


def test_table_column_count_must_match(tmp_path):
    path = write(tmp_path / "short.txt", " frequency onoise_spectrum\n 1.0\n")
    with pytest.raises(measure.MeasurementError):
        post.read_table(path)


def test_case_names_missing_node(tmp_path):
    with pytest.raises(measure.MissingNode):
        post._case({"v(det_sig)": 1, "v(det_rep)": 0, "v(g1p)": 1})


def test_noise_refers_and_integrates(tmp_path, capsys):
    # white 4 uV/rtHz at the chain output with a chain gain of 40: 100 nV/rtHz at the detector
    freqs = [500 * 10 ** (k / 20) for k in range(64)]
    write(tmp_path / "noise_out.txt", " frequency onoise_spectrum\n"
          + "".join(f" {f:.8e} 4.0e-06\n" for f in freqs))
    write(tmp_path / "noise_gain.txt", " frequency chain chain detector detector\n"
          + "".join(f" {f:.8e} 40.0 0.0 0.0 1.0\n" for f in freqs))
    post.noise(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    figure = [line for line in lines if line.startswith("detector_out_uv")]
    assert float(figure[0].split("=")[1]) == pytest.approx(0.1 * 299e3 ** 0.5, rel=1e-3)
