"""Draws the datasheet's curves from the run folders of signoff sim runs."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from dav8t.rawfile import read_raw  # noqa: E402

RUN_FOLDER = re.compile(r"^(?P<corner>tt|ss|ff|sf|fs)(?P<rest>(_(temp|vdd|sample)_-?\d+(\.\d+)?)*)$")
SETTING = re.compile(r"_(temp|vdd|sample)_(-?\d+(?:\.\d+)?)")
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?P<value>[-+0-9.eE]+)\s*$")
SIMULATOR_FAILURE = re.compile(r"Timestep too small; time = [-+0-9.eE]+|simulation\(s\) aborted")
CORNER_TEMP = {"tt": 27.0, "ss": -40.0, "ff": 85.0, "sf": -40.0, "fs": 85.0}
CORNER_VDD = {"tt": 1.2, "ss": 1.08, "ff": 1.32, "sf": 1.08, "fs": 1.08}


class PlotError(Exception):
    pass


def run_point(folder):
    """Corner, temperature, supply and sample of a run folder's name."""
    match = RUN_FOLDER.match(Path(folder).name)
    if not match:
        raise PlotError(f"{folder}: not a run folder name")
    corner = match["corner"]
    settings = dict(SETTING.findall(match["rest"]))
    return dict(corner=corner, temp=float(settings.get("temp", CORNER_TEMP[corner])),
                vdd=float(settings.get("vdd", CORNER_VDD[corner])),
                sample=int(float(settings["sample"])) if "sample" in settings else None)


def read_figure(folder, name):
    """The last value printed as NAME = VALUE in a run's post.log, else run.log."""
    for log in ("post.log", "run.log"):
        path = Path(folder) / log
        if not path.exists():
            continue
        values = [FIGURE.match(line) for line in path.read_text(errors="replace").splitlines()]
        values = [float(match["value"]) for match in values if match and match["name"] == name]
        if values:
            if not np.isfinite(values[-1]):
                raise PlotError(f"{path}: {name} is not a number")
            return values[-1]
    raise PlotError(f"{folder}: no {name} in post.log or run.log")


def simulator_failure(folder):
    """The line of run.log where ngspice gave up, or None."""
    path = Path(folder) / "run.log"
    if path.exists():
        for line in path.read_text(errors="replace").splitlines():
            if SIMULATOR_FAILURE.search(line):
                return SIMULATOR_FAILURE.search(line).group(0).strip()
    return None


def collect(root, bench, name):
    """Every run of BENCH under ROOT with its point and figure, sorted by folder name.

    A run that ngspice gave up on is kept with no value and its failure, so
    that the curves leave the point out and the caller can list it. A run
    with no figure for any other reason fails."""
    folders = sorted(Path(root).glob(f"**/spec/{bench}/*/"))
    if not folders:
        raise PlotError(f"{root}: no runs of {bench}")
    runs = []
    for folder in folders:
        try:
            runs.append(dict(run_point(folder), value=read_figure(folder, name), folder=str(folder), failure=None))
        except PlotError:
            failure = simulator_failure(folder)
            if failure is None:
                raise
            runs.append(dict(run_point(folder), value=None, folder=str(folder), failure=failure))
    return runs


def measured(runs):
    return [run for run in runs if run["value"] is not None]


def butterfly(folder, out, title):
    figure, axes = plt.subplots(figsize=(4.2, 4.0), dpi=100)
    for stem, style in (("read", "-"), ("hold", ":")):
        forward, reverse = read_raw(folder / f"{stem}_fwd.raw"), read_raw(folder / f"{stem}_rev.raw")
        axes.plot(forward["v(xcell.q)"], forward["v(xcell.qb)"], style, color="tab:blue", label=f"{stem}, qb(q)")
        axes.plot(reverse["v(xcell.q)"], reverse["v(xcell.qb)"], style, color="tab:red", label=f"{stem}, q(qb)")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def read_waveform(raw, out, title, start_ns, stop_ns, bit):
    vectors = read_raw(raw)
    time = vectors["time"] * 1e9
    inside = (time >= start_ns) & (time <= stop_ns)
    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    for name, label in (("v(clk)", "CLK"), ("v(xdut.ren)", "ren"), ("v(xdut.xcore.rwl15)", "RWL15"),
                        (f"v(xdut.xcore.rbl{bit})", f"RBL{bit}"), (f"v(q{bit})", f"Q{bit}")):
        axes.plot(time[inside], vectors[name][inside], label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def access_curves(runs, out, title):
    figure, (by_vdd, by_temp) = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100, sharey=True)
    for temp in sorted({run["temp"] for run in runs if run["corner"] == "tt"}):
        line = sorted((run for run in runs if run["corner"] == "tt" and run["temp"] == temp), key=lambda run: run["vdd"])
        if len(line) < 2:
            continue
        missing = [f"{run['vdd']:g} V" for run in line if run["value"] is None]
        label = f"tt, {temp:g} C" + (f" (no figure at {', '.join(missing)})" if missing else "")
        line = measured(line)
        by_vdd.plot([run["vdd"] for run in line], [run["value"] for run in line], "o-", label=label)
    runs = measured(runs)
    by_vdd.set_xlabel("VDD (V)")
    by_vdd.set_ylabel("access, CLK to Q (ns)")
    for corner, vdd in (("tt", 1.2), ("ss", 1.08)):
        line = sorted((run for run in runs if run["corner"] == corner and run["vdd"] == vdd),
                      key=lambda run: run["temp"])
        by_temp.plot([run["temp"] for run in line], [run["value"] for run in line], "o-",
                     label=f"{corner}, {vdd:g} V")
    by_temp.set_xlabel("temperature (C)")
    for axes in (by_vdd, by_temp):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def standby_curve(runs, out, title):
    runs = measured(runs)
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=100)
    for corner in sorted({run["corner"] for run in runs}):
        line = sorted((run for run in runs if run["corner"] == corner), key=lambda run: run["temp"])
        axes.semilogy([run["temp"] for run in line], [run["value"] for run in line], "o-",
                      label=f"{corner}, {line[0]['vdd']:g} V")
    axes.axhline(1.5, color="tab:red", linestyle="--", linewidth=1, label="limit at ff, 27 C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("standby leakage per bit (nA)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def distributions(snm, margin, out, title):
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100)
    for panel, runs, label, limit in ((axes[0], snm, "read SNM (mV)", 150), (axes[1], margin, "write margin (mV)", 100)):
        corners = sorted({run["corner"] for run in runs})
        values = [[run["value"] for run in runs if run["corner"] == corner] for corner in corners]
        panel.hist(values, bins=15, label=corners, histtype="step")
        panel.axvline(limit, color="tab:red", linestyle="--", linewidth=1)
        panel.set_xlabel(label)
        panel.grid(alpha=0.3)
    axes[0].set_ylabel("samples")
    axes[1].legend(fontsize=7)
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, required=True, help="folder of the plot runs (make plots)")
    parser.add_argument("--note", default="", help="where the runs come from, for the titles")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(arguments)
    try:
        access = collect(options.runs / "access", "access", "access_ns")
        standby = collect(options.runs / "standby", "standby", "leakage_per_bit_na")
        snm = collect(options.runs / "bitcell", "bitcell", "read_snm_mv")
        margin = collect(options.runs / "bitcell", "bitcell", "write_margin_mv")
        nominal = sorted(options.runs.glob("bitcell/**/spec/bitcell/tt_vdd_1.08*_sample_1/"))
        waveform = sorted(options.runs.glob("access/**/spec/access/tt_vdd_1.2/access.raw"))
        if not nominal or not waveform:
            raise PlotError(f"{options.runs}: no bitcell sample 1 at tt or no access run at tt")
    except PlotError as error:
        print(error, file=sys.stderr)
        return 1
    for run in access + standby + snm + margin:
        if run["failure"]:
            print(f"no figure: {run['folder']}: {run['failure']}")
    if not measured(snm) or not measured(margin) or len(measured(snm)) < len(snm) or len(measured(margin)) < len(margin):
        print(f"{options.runs}: a bitcell run gave no figure, so the distributions would be short", file=sys.stderr)
        return 1
    note = f", {options.note}" if options.note else ""
    access_curves(access, options.out / "access_supply_temperature.png",
                  f"Read access, access bench, extracted array{note}")
    standby_curve(standby, options.out / "standby_temperature.png",
                  f"Standby, standby bench, extracted array{note}")
    distributions(snm, margin, options.out / "bitcell_mismatch.png",
                  f"Bitcell bench, schematic cell, 1.08 V, 50 mismatch samples a corner{note}")
    butterfly(nominal[0], options.out / "butterfly.png",
              f"Butterfly curves, bitcell bench, schematic cell, tt 1.08 V sample 1{note}")
    read_waveform(waveform[0], options.out / "read_access.png",
                  f"Read of word 15 after word 0, access bench, tt, extracted array{note}", 74.0, 82.0, 0)
    return 0


if __name__ == "__main__":
    sys.exit(main())
