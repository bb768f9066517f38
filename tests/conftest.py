from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

# SYNTHETIC BITCELL
VDD = 1.2
STEP = 0.004  # DC sweep step
GAIN = 12.0  # slope of the inverter at its trip point
TRIP = 0.58
FLIP = 0.4221  # WBL at which the write sweep flips, between two sweep points
FLIP_OTHER = 0.3873  # WBLB at which the other side flips
FLIP_WIDTH = 0.002


def inverter(forced):
    return VDD / (1 + np.exp(4 * GAIN * (np.asarray(forced, dtype=float) - TRIP) / VDD))


def _bisect(function, low, high, count=60):
    # Narrows every element to where function changes from positive to not.
    for _ in range(count):
        middle = (low + high) / 2
        positive = function(middle) > 0
        low = np.where(positive, middle, low)
        high = np.where(positive, high, middle)
    return low


def largest_square(transfer, vdd, count=20001):
    """Side in volts of the largest square in the q low lobe of a cell built from two copies of transfer.

    The lower left corner is put on the curve q = transfer(qb) for every qb
    from the metastable point up to VDD, and the square grows until its upper
    right corner reaches qb = transfer(q). The q high lobe is the mirror
    image of this one in the line q = qb.
    """
    metastable = _bisect(lambda voltage: transfer(voltage) - voltage, 0.0, vdd)
    bottom = np.linspace(metastable, vdd, count)
    left = transfer(bottom)
    side = _bisect(lambda length: transfer(left + length) - bottom - length, np.zeros(count), np.full(count, vdd))
    return float(side.max())


def butterfly_sweeps():
    sweep = np.linspace(0, VDD, round(VDD / STEP) + 1)
    forward = {"v(v-sweep)": sweep, "v(xcell.q)": sweep, "v(xcell.qb)": inverter(sweep)}
    reverse = {"v(v-sweep)": sweep, "v(xcell.q)": inverter(sweep), "v(xcell.qb)": sweep}
    return forward, reverse


def write_sweep(flip=FLIP, line="v(wbl)", falling="v(xcell.q)", other="v(xcell.qb)"):
    swept = np.linspace(VDD, -0.2, round((VDD + 0.2) / STEP) + 1)
    node = VDD / (1 + np.exp(-(swept - flip) / FLIP_WIDTH))
    return {"v(v-sweep)": swept, line: swept, falling: node, other: VDD - node}


def write_sweep_other(flip=FLIP_OTHER):
    return write_sweep(flip, "v(wblb)", "v(xcell.qb)", "v(xcell.q)")


# RAW FILES

def _type_of(name):
    if name == "time":
        return "time"
    if name.lower().startswith("i("):
        return "current"
    return "voltage"


def write_raw_file(path, vectors, plotname="Transient Analysis", flags="real"):
    names = list(vectors)
    columns = [np.asarray(vectors[name], dtype=float) for name in names]
    lines = [
        "Title: dav8t test vectors",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(columns[0])}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{_type_of(name)}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


@pytest.fixture
def write_raw():
    return write_raw_file


@pytest.fixture
def samples(tmp_path):
    folder = tmp_path / "bitcell_tt_1v2"
    folder.mkdir()
    forward, reverse = butterfly_sweeps()

    # The read port never touches the storage nodes, so read and hold share one butterfly.
    for stem in ("read", "hold"):
        write_raw_file(folder / f"{stem}_fwd.raw", forward, plotname="DC transfer characteristic")
        write_raw_file(folder / f"{stem}_rev.raw", reverse, plotname="DC transfer characteristic")
    write_raw_file(folder / "write.raw", write_sweep(), plotname="DC transfer characteristic")
    write_raw_file(folder / "write_b.raw", write_sweep_other(), plotname="DC transfer characteristic")
    return folder


@pytest.fixture
def sweeps():
    return SimpleNamespace(write=write_sweep, other=write_sweep_other)


@pytest.fixture(scope="session")
def sample_cell():
    return SimpleNamespace(vdd=VDD, step=STEP, flip=FLIP, flip_other=FLIP_OTHER, snm=largest_square(inverter, VDD),
                           write=write_sweep())
