# =============================================================================
# wavefile.py          waveform tables that the decks write with wrdata
# =============================================================================
import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names, optional=()):
    """Time and the named columns of a wrdata table with a header line, as a
    dict by lower-case name; optional columns are taken where present."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None

    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: no 'time' header")
    columns = [name.lower() for name in header]
    names = [name.lower() for name in names]
    try:
        picks = [columns.index(name) for name in names]
    except ValueError:
        raise MeasureError(f"{path}: header {header} lacks one of {names}") from None
    extra = [name.lower() for name in optional if name.lower() in columns]
    names = names + extra
    picks = picks + [columns.index(name) for name in extra]

    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row is not all numbers or has the wrong width") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 3:
        raise MeasureError(f"{path}: expected {len(header)} columns and more than two rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")

    # ngspice repeats a time point at some breakpoints; keep the later row
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table = table[np.append(step > 0, True)]
    return table[:, 0], {name: table[:, pick] for name, pick in zip(names, picks)}
