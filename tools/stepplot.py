#!/usr/bin/env python3
# =============================================================================
# stepplot.py          ratio-step trajectories, model against transistors
# =============================================================================
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_comparison(path):
    """The two tables of step_comparison.txt, each as columns."""
    blocks = pathlib.Path(path).read_text().strip().split("\n\n")
    if len(blocks) != 2:
        raise ValueError(f"{path}: expected a phase-error table and a vctl table")
    tables = []
    for block in blocks:
        rows = [line.split() for line in block.splitlines()[1:]]
        table = np.array(rows, dtype=float)
        if table.ndim != 2 or table.shape[1] != 3 or len(table) < 10:
            raise ValueError(f"{path}: a table is short or garbled")
        tables.append(table)
    return tables


def main(folder, output):
    runs = sorted(pathlib.Path(folder).glob("*/spec/loop/*/step_comparison.txt"))
    if not runs:
        print(f"stepplot: no loop runs under {folder}", file=sys.stderr)
        return 2
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for path in runs:
        corner = path.parent.name
        error, vctl = read_comparison(path)
        line, = top.plot(error[:, 0], error[:, 1], linewidth=0.9, label=f"{corner} transistors")
        top.plot(error[:, 0], error[:, 2], "--", color=line.get_color(), linewidth=0.9, label=f"{corner} model")
        bottom.plot(vctl[:, 0], vctl[:, 1], linewidth=0.9, color=line.get_color())
        bottom.plot(vctl[:, 0], vctl[:, 2], "--", color=line.get_color(), linewidth=0.9)
    top.set_ylabel("fb - ref (ps)")
    top.legend(fontsize=7, ncol=2)
    top.grid(alpha=0.3)
    bottom.set_ylabel("vctl step (mV)")
    bottom.set_xlabel("time from the first longer feedback period (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle("atilt-quad ratio step 18 to 19, loop bench, schematic,\n"
                     "tt 27 C, ss 125 C, ff -40 C where run")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"stepplot: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
