from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Raw:
    path: str
    title: str
    plotname: str
    names: list
    vectors: dict = field(repr=False)

    @property
    def time(self):
        return self.vectors["time"]

    @property
    def frequency(self):
        return self.vectors["frequency"]

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise RawFileError(
                f"{self.path}: no vector {name!r}; the file holds {', '.join(self.names)}")
        return self.vectors[key]

    def _key(self, name):
        wanted = "".join(str(name).split()).lower()
        candidates = [wanted]
        if wanted.startswith("v(") and wanted.endswith(")"):
            candidates.append(wanted[2:-1])
        else:
            candidates.append(f"v({wanted})")
        for candidate in candidates:
            if candidate in self.vectors:
                return candidate
        return None


def read_raw(path, scale="time"):
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from None

    header, section, data = _split(path, content)
    fields, variables = _parse_header(path, header)

    flags = fields.get("flags", "real").lower().split()
    if "complex" in flags:
        width = 2
    elif "real" in flags:
        width = 1
    else:
        raise RawFileError(f"{path}: unknown Flags {fields['flags']!r}")
    if width == 2 and scale == "time":
        raise RawFileError(f"{path}: complex data, read it with its frequency scale")

    count = _count(path, fields, "No. Variables")
    points = _count(path, fields, "No. Points")
    if len(variables) != count:
        raise RawFileError(
            f"{path}: the header promises {count} variables and lists {len(variables)}")

    if section == "binary":
        table = _binary_values(path, data, count, points, width)
    else:
        table = _ascii_values(path, data, count, points, width)

    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise RawFileError(
            f"{path}: non-finite value {table[row, column]!r} in {variables[column][0]} at point {row}")

    names = [name for name, _ in variables]
    vectors = {}
    for column, name in enumerate(names):
        if name in vectors:
            raise RawFileError(f"{path}: vector {name} appears twice")
        vectors[name] = table[:, column].copy()

    if scale == "time":
        time_names = [name for name, kind in variables if name == "time" or kind == "time"]
        if not time_names:
            raise RawFileError(f"{path}: no time vector (is this a transient?)")
        if time_names[0] != "time":
            vectors["time"] = vectors[time_names[0]]
        unit = " s"
    else:
        # sweeps other than time, such as the frequency of a noise run, must be the first vector
        if names[0] != scale:
            raise RawFileError(f"{path}: the first vector is {names[0]}, not {scale}")
        unit = ""
    # an AC plot stores its frequency as complex numbers with no imaginary part
    if np.iscomplexobj(vectors[scale]):
        if np.any(vectors[scale].imag != 0):
            raise RawFileError(f"{path}: {scale} has an imaginary part")
        vectors[scale] = vectors[scale].real.copy()
    sweep = vectors[scale]
    steps = np.diff(sweep)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise RawFileError(
            f"{path}: {scale} is not increasing at point {index + 1} "
            f"({sweep[index]!r}{unit} then {sweep[index + 1]!r}{unit})")

    return Raw(str(path), fields.get("title", ""), fields.get("plotname", ""), names, vectors)


def _split(path, content):
    start = 0
    while start < len(content):
        end = content.find(b"\n", start)
        if end < 0:
            break
        line = content[start:end].strip()
        if line == b"Binary:":
            return content[:start], "binary", content[end + 1:]
        if line == b"Values:":
            return content[:start], "ascii", content[end + 1:]
        start = end + 1
    raise RawFileError(f"{path}: no Binary: or Values: section (not an ngspice raw file, or cut in its header)")


def _parse_header(path, header):
    try:
        text = header.decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header is not plain text") from None

    fields = {}
    variables = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue

        # variable lines are indented, one per vector
        if line[0] in " \t" and variables is not None:
            parts = line.split()
            if len(parts) < 3:
                raise RawFileError(f"{path}: malformed variable line {number}: {line.strip()!r}")
            if parts[0] != str(len(variables)):
                raise RawFileError(
                    f"{path}: variable line {number} has index {parts[0]!r}, expected {len(variables)}")
            variables.append((parts[1].lower(), parts[2].lower()))
            continue

        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: malformed header line {number}: {line.strip()!r}")
        key = key.strip().lower()
        if key == "variables":
            if variables is not None:
                raise RawFileError(f"{path}: two Variables lists")
            variables = []
        else:
            fields[key] = value.strip()

    if variables is None:
        raise RawFileError(f"{path}: header has no Variables list")
    if not variables:
        raise RawFileError(f"{path}: Variables list is empty")
    return fields, variables


def _count(path, fields, label):
    key = label.lower()
    if key not in fields:
        raise RawFileError(f"{path}: header has no {label} field")
    value = fields[key]
    if not value.isdigit() or int(value) < 1:
        raise RawFileError(f"{path}: {label} is {value!r}, not a positive whole number")
    return int(value)


def _binary_values(path, data, count, points, width):
    expected = 8 * width * count * points
    if len(data) < expected:
        raise RawFileError(
            f"{path}: truncated, binary data holds {len(data)} bytes and the header promises "
            f"{expected} ({points} points of {count} variables)")
    if data[expected:].strip():
        raise RawFileError(
            f"{path}: {len(data) - expected} bytes after the last of {points} points "
            f"(wrong No. Points, or more than one plot)")
    dtype = "<c16" if width == 2 else "<f8"
    return np.frombuffer(data[:expected], dtype=dtype).reshape(points, count).copy()


def _ascii_values(path, data, count, points, width):
    try:
        text = data.decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: Values section is not plain text") from None

    tokens = text.split()
    expected = (count + 1) * points
    if len(tokens) < expected:
        raise RawFileError(
            f"{path}: truncated, Values section holds {len(tokens)} fields and the header "
            f"promises {expected} ({points} points of {count} variables)")
    if len(tokens) > expected:
        raise RawFileError(
            f"{path}: {len(tokens) - expected} fields after the last of {points} points "
            f"(wrong No. Points, or more than one plot)")

    # a file cut inside its last number still parses, so the section must end in whitespace
    if not text[-1:].isspace():
        raise RawFileError(f"{path}: truncated, the last value is not terminated")

    table = np.empty((points, count), dtype=complex if width == 2 else float)
    for point in range(points):
        base = point * (count + 1)
        if tokens[base] != str(point):
            raise RawFileError(
                f"{path}: point {point} is labelled {tokens[base]!r} in the Values section")
        for column in range(count):
            token = tokens[base + 1 + column]
            try:
                parts = [float(part) for part in token.split(",")]
                if len(parts) != width:
                    raise ValueError
                value = complex(*parts) if width == 2 else parts[0]
            except ValueError:
                raise RawFileError(
                    f"{path}: value {token!r} at point {point}, variable {column} does not parse") from None
            table[point, column] = value
    return table


def write_raw(path, vectors, title="caebuf", ascii=False):
    names = list(vectors)
    if not names or names[0] != "time":
        raise ValueError("the first vector must be time")
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    points, count = table.shape

    lines = [f"Title: {title}", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:" if ascii else "Binary:")
    header = ("\n".join(lines) + "\n").encode("ascii")

    if ascii:
        body = []
        for point, row in enumerate(table):
            body.append(f" {point}\t{row[0]:.15e}\n")
            body.extend(f"\t{value:.15e}\n" for value in row[1:])
            body.append("\n")
        data = "".join(body).encode("ascii")
    else:
        data = table.astype("<f8").tobytes()
    Path(path).write_bytes(header + data)
