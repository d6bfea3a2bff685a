"""Reader for ngspice wrdata files."""
import re
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read(path, names, complex_values=False):
    """Return the sweep variable and one array a name, in the order that wrdata wrote them.

    ngspice writes each vector as its own column group: (x, value) for real data and
    (x, real, imag) for complex data, all on one line a point.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    width = 3 if complex_values else 2
    text = path.read_text()
    if text and not text.endswith("\n"):
        raise MeasurementError(f"{path}: last line cut off")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(values) != width * len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(values)} columns, expected {width * len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value not finite")

    sweep = data[:, 0]
    for group in range(1, len(names)):
        if not np.allclose(data[:, width * group], sweep, rtol=1e-9, atol=0):
            raise MeasurementError(f"{path}: columns of {names[group]} on another sweep")
    if np.any(np.diff(sweep) <= 0):
        raise MeasurementError(f"{path}: sweep not increasing")

    vectors = {}
    for group, name in enumerate(names):
        column = width * group + 1
        if complex_values:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column]
    return sweep, vectors


def run_dir():
    import os
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def check_trim(output, where):
    """Fails unless bench/trim.inc's search finished inside the code range."""
    if "trim_code = " not in output:
        raise MeasurementError(f"the trim search did not finish, see {where}")
    if re.search(r"trim code at the (bottom|top) of the range", output):
        raise MeasurementError(f"the trim ended at the end of the code range, see {where}")


def signoff_cells():
    """The model header and the cell netlist that signoff gives a command bench."""
    import os
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    return header, netlist


def figure(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
