#!/usr/bin/env python3
# =============================================================================
# lockplot.py          lock transient plot from the lock runs
# =============================================================================
"""Plots control voltage and phase error against time for every lock run
found under a signoff output folder (spec/lock/*/edges.txt)."""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lockmeas  # noqa: E402


def main(folder, output, vdd=1.8):
    runs = sorted(pathlib.Path(folder).glob("**/lock/*/edges.txt"))
    if not runs:
        print(f"lockplot: no lock runs under {folder}", file=sys.stderr)
        return 2
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for path in runs:
        ratio = re.search(r"ratio[=_-]?(\d+(\.\d+)?)", str(path))
        label = f"N = {ratio[1]}" if ratio else path.parent.name
        time, (ref, fb, vctl) = lockmeas.read_waveforms(path, ("v(ref)", "v(fb)", "v(xdut.vctl)"))
        feedback = lockmeas.rising_edges(time, fb, vdd / 2)
        errors = lockmeas.phase_errors(lockmeas.rising_edges(time, ref, vdd / 2), feedback)
        top.plot(time * 1e6, vctl, label=label, linewidth=0.8)
        bottom.plot(feedback * 1e6, errors * 1e9, ".-", label=label, markersize=2, linewidth=0.6)
    top.set_ylabel("vctl (V)")
    top.legend()
    top.grid(alpha=0.3)
    bottom.axhspan(-0.1, 0.1, color="green", alpha=0.15, label="+/-100 ps")
    bottom.set_ylabel("fb - ref (ns)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-3, 3)
    bottom.grid(alpha=0.3)
    figure.suptitle("atilt-quad lock from preset, lock bench, tt 27 C, schematic")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"lockplot: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
