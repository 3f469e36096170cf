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


def write_cmrr_point(folder, index, acm_dm, level=1.2):
    # gain1 with ADM 7.5; the common-mode drive carries a differential part, as through the networks
    write(folder / f"cmrr_op_{index}.txt", " v(det_sig) v(det_rep) v(g1p) v(g1n)\n"
          f" {level + 0.001:.6f} {level - 0.001:.6f} 1.5 1.5\n")
    for band in ("dc", "1mhz"):
        for mode, (vid, vic) in (("cm", (0.3 - 0.2j, 0.5 - 0.4j)), ("dm", (0.8, 0.4))):
            vod = 7.5 * vid + acm_dm[band] * vic
            values = [vic + vid / 2, vic - vid / 2, 1.0 + vod / 2, 1.0 - vod / 2]
            row = " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in map(complex, values))
            write(folder / f"cmrr_{mode}_{band}_{index}.txt",
                  " frequency v(det_sig) v(det_sig) v(det_rep) v(det_rep) v(g1p) v(g1p) v(g1n) v(g1n)\n"
                  f" 1.0 {row}\n")


def cmrr_figures(output):
    return {line.split("=")[0].strip(): float(line.split("=")[1])
            for line in output.splitlines() if line.startswith("cmrr_")}


def test_cmrr_worst_point_from_nets_alone(tmp_path, capsys):
    for index in range(post.CMRR_POINTS):
        # point 3 is the worst at DC, point 0 at 1 MHz
        dc = 7.5e-3 if index == 3 else 7.5e-5
        mhz = 7.5e-2 if index == 0 else 7.5e-3
        write_cmrr_point(tmp_path, index, {"dc": dc, "1mhz": mhz})
    post.cmrr(tmp_path)
    figures = cmrr_figures(capsys.readouterr().out)
    assert figures["cmrr_dc_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["cmrr_1mhz_db"] == pytest.approx(40.0, abs=0.01)


def test_cmrr_missing_point_fails(tmp_path):
    for index in range(post.CMRR_POINTS - 1):
        write_cmrr_point(tmp_path, index, {"dc": 1e-4, "1mhz": 1e-3})
    with pytest.raises(measure.MeasurementError, match="cmrr_op_4.txt was not written"):
        post.cmrr(tmp_path)


def test_cmrr_op_without_detector_nets_fails(tmp_path):
    for index in range(post.CMRR_POINTS):
        write_cmrr_point(tmp_path, index, {"dc": 1e-4, "1mhz": 1e-3})
    write(tmp_path / "cmrr_op_2.txt", " v(g1p) v(g1n)\n 1.5 1.5\n")
    with pytest.raises(measure.MissingNode):
        post.cmrr(tmp_path)
