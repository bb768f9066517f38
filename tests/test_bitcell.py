import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dav8t.bitcell import main

ROOT = Path(__file__).parent.parent


def run(directory, capsys, vdd="1.2"):
    status = main([str(directory), "--vdd", vdd])
    output = capsys.readouterr()
    return status, output.out, output.err


@pytest.fixture
def run_folder(samples, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(samples, folder)
    return folder


def test_sample_figures(samples, sample_cell, capsys):
    status, out, err = run(samples, capsys)

    assert status == 0, err
    lines = out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["read_snm_mv", "hold_snm_mv", "write_margin_mv",
                                                        "write_margin_wbl_mv", "write_margin_wblb_mv"]
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert figures["read_snm_mv"] == pytest.approx(figures["hold_snm_mv"], abs=0.01)
    assert figures["read_snm_mv"] == pytest.approx(1e3 * sample_cell.snm, abs=1)
    assert figures["write_margin_wbl_mv"] == pytest.approx(1e3 * sample_cell.flip, abs=1e3 * sample_cell.step)
    assert figures["write_margin_wblb_mv"] == pytest.approx(1e3 * sample_cell.flip_other, abs=1e3 * sample_cell.step)
    assert figures["write_margin_mv"] == figures["write_margin_wblb_mv"]


# WEAKER SIDE

@pytest.mark.parametrize("flip_wbl, flip_wblb", [(0.30, 0.45), (0.45, 0.30)])
def test_weaker_side_sets_the_margin(flip_wbl, flip_wblb, run_folder, capsys, write_raw, sweeps):
    write_raw(run_folder / "write.raw", sweeps.write(flip_wbl), plotname="DC transfer characteristic")
    write_raw(run_folder / "write_b.raw", sweeps.other(flip_wblb), plotname="DC transfer characteristic")

    status, out, err = run(run_folder, capsys)

    assert status == 0, err
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}
    assert figures["write_margin_mv"] == pytest.approx(300, abs=5)


def test_side_that_never_flips_fails(run_folder, capsys, write_raw, sweeps):
    write_raw(run_folder / "write_b.raw", sweeps.other(-0.5), plotname="DC transfer characteristic")

    status, out, err = run(run_folder, capsys)

    assert status == 1
    assert out == ""
    assert "write_b.raw" in err and "never flips" in err


def test_runs_as_a_module(samples):
    result = subprocess.run(
        [sys.executable, "-m", "dav8t.bitcell", str(samples), "--vdd", "1.2"],
        cwd=ROOT, capture_output=True, text=True, check=False)

    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 5


# NO FIGURES

@pytest.mark.parametrize("vdd", ["1.08", "1.32"])
def test_wrong_supply_fails(vdd, samples, capsys):
    status, out, err = run(samples, capsys, vdd=vdd)

    assert status == 1
    assert out == ""
    assert f"not 0 to {vdd} V" in err


@pytest.mark.parametrize("name", ["hold_rev.raw", "write_b.raw"])
def test_missing_file_fails(name, run_folder, capsys):
    (run_folder / name).unlink()

    status, out, err = run(run_folder, capsys)

    assert status == 1
    assert out == ""
    assert name in err


def test_truncated_write_sweep_prints_nothing(run_folder, capsys):
    path = run_folder / "write.raw"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-4]))

    status, out, err = run(run_folder, capsys)

    assert status == 1
    assert out == ""
    assert "write.raw" in err and "point 350 holds 1 of 4 values" in err


def test_missing_vector_fails(run_folder, capsys, write_raw):
    from dav8t.rawfile import read_raw

    vectors = read_raw(run_folder / "write.raw")
    del vectors["v(xcell.qb)"]
    write_raw(run_folder / "write.raw", vectors, plotname="DC transfer characteristic")

    status, out, err = run(run_folder, capsys)

    assert status == 1
    assert out == ""
    assert "v(xcell.qb) is missing" in err


def test_text_in_a_number_fails(run_folder, capsys):
    path = run_folder / "read_fwd.raw"
    path.write_text(path.read_text().replace("e-01", "e-O1", 1))

    status, out, err = run(run_folder, capsys)

    assert status == 1
    assert out == ""
    assert "read_fwd.raw" in err and "is not a number" in err


def test_response_in_place_of_forced_node_fails(run_folder, capsys):
    path = run_folder / "read_fwd.raw"
    text = path.read_text().replace("v(xcell.q)", "v(swap)").replace("v(xcell.qb)", "v(xcell.q)")
    path.write_text(text.replace("v(swap)", "v(xcell.qb)"))

    status, out, err = run(run_folder, capsys)

    assert status == 1
    assert out == ""
    assert "not the forced node" in err
