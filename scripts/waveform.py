import os
import re
import sys

import numpy as np

SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class DataError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?(?:s|v|hz)?",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SPICE_SUFFIX.get(match.group(2), 1.0)


def data_path(path, default_name):
    # A relative name belongs to the bench's run folder whenever signoff has set one.
    run_folder = os.environ.get("SIGNOFF_DIR")
    name = path or default_name
    if os.path.isabs(name):
        return name
    if run_folder:
        return os.path.join(run_folder, name)
    if path:
        return name
    raise DataError(f"SIGNOFF_DIR is not set and no data file was given (expected {default_name})")


class Waveform:
    def __init__(self, path, scale_name):
        try:
            with open(path) as handle:
                lines = handle.read().split("\n")
        except OSError as error:
            raise DataError(f"cannot read {path}: {error.strerror}") from None
        except UnicodeDecodeError:
            raise DataError(f"{path} is not a text file") from None

        while lines and not lines[-1].strip():
            lines.pop()
        if not lines:
            raise DataError(f"{path} is empty")

        # HEADER
        header = [name.lower() for name in lines[0].split()]
        if not header or _is_number(header[0]):
            raise DataError(f"{path} has no header line of vector names (set wr_vecnames)")
        if header[0] != scale_name:
            raise DataError(f"{path} starts with column {header[0]!r}, expected the scale {scale_name!r}")

        # ROWS
        rows = []
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise DataError(f"{path} line {number} has {len(fields)} fields, the header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise DataError(f"{path} line {number} is garbled: {line.strip()!r}") from None
        if len(rows) < 2:
            raise DataError(f"{path} holds {len(rows)} data row(s), too short to measure")
        table = np.array(rows)
        if not np.all(np.isfinite(table)):
            row = np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0]
            raise DataError(f"{path} line {row + 2} holds a NaN or infinite value")

        # COLUMNS
        # ngspice writes a complex vector as two columns under the same name, real part first.
        self.path = path
        self.columns = {}
        index = 1
        while index < len(header):
            name = header[index]
            if name in self.columns or name == scale_name:
                raise DataError(f"{path} has column {name!r} more than once")
            if index + 1 < len(header) and header[index + 1] == name:
                self.columns[name] = table[:, index] + 1j * table[:, index + 1]
                index += 2
            else:
                self.columns[name] = table[:, index]
                index += 1

        self.scale = table[:, 0]
        steps = np.diff(self.scale)
        if scale_name == "frequency" and (self.scale[0] <= 0 or np.any(steps <= 0)):
            raise DataError(f"{path} frequency is not positive and strictly rising")
        if np.any(steps < 0) or self.scale[-1] <= self.scale[0]:
            raise DataError(f"{path} {scale_name} does not rise")

    def _column(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            known = ", ".join(self.columns) or "none"
            raise DataError(f"{self.path} has no column {name!r} (columns: {known})") from None

    def real(self, name):
        column = self._column(name)
        if np.iscomplexobj(column):
            raise DataError(f"{self.path} column {name!r} is complex, expected a real vector")
        return column

    def complex(self, name):
        column = self._column(name)
        if not np.iscomplexobj(column):
            raise DataError(f"{self.path} column {name!r} is real, expected a complex vector")
        return column


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.trapezoid(v, t) / (stop - start)


def print_figures(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise DataError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(program, main):
    try:
        main()
    except DataError as error:
        sys.exit(f"{program}: {error}")
