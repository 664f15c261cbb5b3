import shutil
import sys
from pathlib import Path

import numpy as np

from watl.measure.startup import spice_names
from watl.sim.runner import read_wrdata

# SPACING
# (end of the stretch in s after tramp, the least time between kept rows in s)
STRETCHES = ((200e-9, 1e-9), (10e-6, 100e-9), (None, 50e-9))


def kept_rows(time, tramp, columns):
    """Rows a little apart in each stretch, the last row, and the rows of every column's extremes."""
    keep = np.zeros(time.size, dtype=bool)
    last = -np.inf
    for index, moment in enumerate(time):
        for end, spacing in STRETCHES:
            if end is None or moment < tramp + end:
                break
        if moment - last >= spacing:
            keep[index] = True
            last = moment
    keep[-1] = True
    for values in columns:
        keep[np.argmax(values)] = keep[np.argmin(values)] = True
    return keep


def thin(run, case, files=("run.sp", "run.log")):
    """Copies a run into a case, keeping the record's header and kept rows exactly as ngspice wrote them."""
    run, case = Path(run), Path(case)
    case.mkdir(parents=True, exist_ok=True)
    table = spice_names(read_wrdata(run / "startup.txt"))
    keep = kept_rows(table["time"], float(table["v(tr)"][0]),
                     [values for name, values in table.items() if name != "time"])
    lines = [line for line in (run / "startup.txt").read_text().splitlines(True) if line.strip()]
    rows = [line for line, kept in zip(lines[1:], keep) if kept]
    (case / "startup.txt").write_text(lines[0] + "".join(rows))
    for name in files:
        shutil.copy(run / name, case / name)
    return len(rows)


if __name__ == "__main__":
    print(thin(sys.argv[1], sys.argv[2]), "rows")
