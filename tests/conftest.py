from pathlib import Path

import numpy as np
import pytest

SAMPLES = Path(__file__).parent / "cases" / "bitcell_tt_1v2"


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
def samples():
    return SAMPLES
