"""Draws the datasheet's curves from the run folders of a sign-off or sim run."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from dav8t.rawfile import read_raw  # noqa: E402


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
    for name, label in (("v(clk)", "CLK"), ("v(xdut.ren)", "ren"), ("v(xdut.rwl15)", "RWL15"),
                        (f"v(xdut.rbl{bit})", f"RBL{bit}"), (f"v(q{bit})", f"Q{bit}")):
        axes.plot(time[inside], vectors[name][inside], label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bitcell", type=Path, required=True, help="run folder of the bitcell bench")
    parser.add_argument("--access", type=Path, required=True, help="access.raw of the access bench")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    butterfly(args.bitcell, args.out / "butterfly.png",
              f"Butterfly curves, bitcell bench, schematic, {args.bitcell.name}")
    read_waveform(args.access, args.out / "read_access.png",
                  f"Read of word 15 after word 0, access bench, schematic, {args.access.parent.name}", 74.0, 82.0, 0)


if __name__ == "__main__":
    main()
