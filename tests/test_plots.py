import pytest

from dav8t import plots


@pytest.mark.parametrize("name, point", [
    ("tt", dict(corner="tt", temp=27.0, vdd=1.2, sample=None)),
    ("ss_temp_85", dict(corner="ss", temp=85.0, vdd=1.08, sample=None)),
    ("ff_temp_-40.0_vdd_1.2", dict(corner="ff", temp=-40.0, vdd=1.2, sample=None)),
    ("sf_vdd_1.08_sample_12", dict(corner="sf", temp=-40.0, vdd=1.08, sample=12)),
])
def test_run_point(name, point):
    assert plots.run_point(name) == point


@pytest.mark.parametrize("name", ["xx_temp_27", "tt_temp_", "tt-temp-27", "spec"])
def test_run_point_rejects_other_names(name):
    with pytest.raises(plots.PlotError):
        plots.run_point(name)


def test_read_figure_prefers_post_log_and_last_value(tmp_path):
    (tmp_path / "run.log").write_text("access_ns = 9.0\n")
    (tmp_path / "post.log").write_text("access_ns = 0.8\nother = 1\naccess_ns = 0.745\n")
    assert plots.read_figure(tmp_path, "access_ns") == pytest.approx(0.745)


def test_read_figure_falls_back_to_run_log(tmp_path):
    (tmp_path / "run.log").write_text("leakage_na          =  8.96310e+01\n")
    assert plots.read_figure(tmp_path, "leakage_na") == pytest.approx(89.631)


def test_read_figure_does_not_take_a_longer_name(tmp_path):
    (tmp_path / "post.log").write_text("write_margin_wbl_mv = 358.4\n")
    with pytest.raises(plots.PlotError):
        plots.read_figure(tmp_path, "write_margin_mv")


def test_read_figure_rejects_nan(tmp_path):
    (tmp_path / "post.log").write_text("access_ns = nan\n")
    with pytest.raises(plots.PlotError):
        plots.read_figure(tmp_path, "access_ns")


def test_read_figure_missing_logs(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_figure(tmp_path, "access_ns")


def test_collect_reads_every_run(tmp_path):
    for name, value in (("tt_vdd_1.08", 0.9), ("tt_vdd_1.32", 0.6)):
        folder = tmp_path / "out" / "spec" / "access" / name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"access_ns = {value}\n")
    runs = plots.collect(tmp_path, "access", "access_ns")
    assert [(run["vdd"], run["value"]) for run in runs] == [(1.08, 0.9), (1.32, 0.6)]


def test_collect_keeps_a_run_that_ngspice_gave_up_on(tmp_path):
    good = tmp_path / "out" / "spec" / "access" / "tt_vdd_1.2"
    stopped = tmp_path / "out" / "spec" / "access" / "tt_temp_-40_vdd_1.32"
    for folder in (good, stopped):
        folder.mkdir(parents=True)
    (good / "post.log").write_text("access_ns = 0.72\n")
    (stopped / "run.log").write_text('doAnalyses: TRAN:  Timestep too small; time = 1.05846e-07, timestep = 1.25e-22: trouble with node "xbclk.net1"\n'
                                     "run simulation(s) aborted\n")
    (stopped / "post.log").write_text("access: q0 never settles\n")
    runs = plots.collect(tmp_path, "access", "access_ns")

    assert [(run["temp"], run["vdd"], run["value"], run["failure"]) for run in runs] == [
        (-40.0, 1.32, None, "Timestep too small; time = 1.05846e-07"), (27.0, 1.2, 0.72, None)]
    assert plots.measured(runs) == [runs[1]]


def test_collect_fails_on_a_run_with_no_figure_and_no_simulator_failure(tmp_path):
    folder = tmp_path / "out" / "spec" / "access" / "tt_vdd_1.2"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("access_ns = garbled\n")
    with pytest.raises(plots.PlotError):
        plots.collect(tmp_path, "access", "access_ns")


def test_collect_without_runs_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.collect(tmp_path, "access", "access_ns")


def test_main_fails_on_empty_folder(tmp_path):
    assert plots.main(["--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
