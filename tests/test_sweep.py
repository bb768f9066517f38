import pytest

from dav8t import sweep


def write_log(folder, corner, high, low, line):
    path = folder / f"{corner}_high_{high}_low_{low}.log"
    path.write_text(f"some preamble\n{line}\nNot a sign-off.\n")
    return path


def result(corner, correct, checked):
    return f"clock_sweep {corner}: bits_correct={correct}, bits_checked={checked}, q_errors={checked - correct}"


def test_point_pass_and_fail(tmp_path):
    good = sweep.read_point(write_log(tmp_path, "ss", 5, 2.5, result("ss", 304, 304)))
    bad = sweep.read_point(write_log(tmp_path, "ss", 5, 2.25, result("ss", 253, 304)))
    assert (good.high_ns, good.low_ns, good.passed) == (5.0, 2.5, True)
    assert (bad.correct, bad.checked, bad.passed) == (253, 304, False)


def test_point_without_figure_is_not_a_pass(tmp_path):
    point = sweep.read_point(write_log(tmp_path, "tt", 1.0, 5, "clock_sweep tt: ngspice: timestep too small"))
    assert not point.passed
    assert "timestep" in point.note


def test_zero_bits_checked_is_not_a_pass(tmp_path):
    assert not sweep.read_point(write_log(tmp_path, "tt", 1.0, 5, result("tt", 0, 0))).passed


@pytest.mark.parametrize("line", [
    "clock_sweep ss: bits_correct=300, bits_checked=304, q_errors=0",
    "clock_sweep tt: bits_correct=304, bits_checked=304, q_errors=0",
])
def test_inconsistent_result_fails(tmp_path, line):
    with pytest.raises(sweep.SweepError):
        sweep.read_point(write_log(tmp_path, "ss", 5, 3, line))


def test_bad_folder_name_fails(tmp_path):
    path = tmp_path / "ss_low_2.5.log"
    path.write_text(result("ss", 304, 304))
    with pytest.raises(sweep.SweepError):
        sweep.read_point(path)


def points(passes):
    return [sweep.Point("ss", 5.0, low, 304 if ok else 200, 304) for low, ok in passes]


@pytest.mark.parametrize("order", [1, -1])
def test_minimum_stops_at_first_failure_from_the_top(order):
    runs = points([(2.0, True), (2.25, False), (2.5, True), (3.0, True)])[::order]
    assert sweep.minimum(runs, "low_ns") == 2.5


def test_minimum_none_when_longest_fails():
    assert sweep.minimum(points([(2.5, True), (3.0, False)]), "low_ns") is None


def test_minimum_of_high_ignores_low_sweep():
    runs = points([(2.0, False), (5.0, True)]) + [sweep.Point("ss", 1.5, 5.0, 304, 304),
                                                     sweep.Point("ss", 1.0, 5.0, 100, 304)]
    assert sweep.minimum(runs, "high_ns") == 1.5


def test_main_prints_table_and_minima(tmp_path, capsys):
    write_log(tmp_path, "tt", 5, 1.5, result("tt", 304, 304))
    write_log(tmp_path, "tt", 5, 1.0, result("tt", 10, 304))
    write_log(tmp_path, "tt", 1.0, 5, result("tt", 304, 304))
    assert sweep.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "tt minimum low phase: 1.5 ns" in out
    assert "tt minimum high phase: 1 ns" in out
    assert "10 of 304" in out and "fail" in out


def test_main_fails_without_logs(tmp_path):
    assert sweep.main([str(tmp_path)]) == 1


def test_main_fails_on_garbled_log(tmp_path):
    write_log(tmp_path, "tt", 5, 1.5, "clock_sweep tt: bits_correct=304, bits_checked=300, q_errors=0")
    assert sweep.main([str(tmp_path)]) == 1


def test_stray_wordline_is_read_with_the_bits(tmp_path, capsys):
    write_log(tmp_path, "ss", 2, 2, result("ss", 304, 304) + ", stray_wordline_mv=71.25")
    write_log(tmp_path, "ss", 1.5, 1.5, result("ss", 304, 304))

    assert sweep.main([str(tmp_path)]) == 0

    out = capsys.readouterr().out
    assert "     - 71\n" in out
    assert "not measured" in out


def test_fastest_even_clock_skips_a_failed_point(tmp_path, capsys):
    write_log(tmp_path, "ss", 2, 2, result("ss", 304, 304) + ", stray_wordline_mv=40")
    write_log(tmp_path, "ss", 1.5, 1.5, result("ss", 200, 304) + ", stray_wordline_mv=900")
    write_log(tmp_path, "ss", 2.5, 2.5, result("ss", 304, 304) + ", stray_wordline_mv=30")

    assert sweep.main([str(tmp_path)]) == 0

    assert "ss fastest passing 50% clock: 250 MHz (stray wordline 40 mV)" in capsys.readouterr().out
