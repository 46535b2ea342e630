"""ngspice binary raw files, one real plot each."""
from pathlib import Path

import numpy

HEADER_END = b"Binary:\n"
KNOWN_FIELDS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points", "Variables", "Option")


class RawError(Exception):
    pass


def read(path):
    """{name in lower case: numpy array}, the scale (time) first. Anything but one whole real plot fails."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"no raw file {path}")
    data = path.read_bytes()
    end = data.find(HEADER_END)
    if end < 0:
        raise RawError(f"{path}: no 'Binary:' line (not an ngspice binary raw file)")
    try:
        header = data[:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"{path}: the header is not text") from None

    fields, names = {}, []
    lines = header.splitlines()
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if not colon or key not in KNOWN_FIELDS:
            raise RawError(f"{path}: unreadable header line {line!r}")
        if key == "Variables":
            names = [row.split() for row in lines[number + 1:]]
            break
        fields[key] = value.strip()
    if fields.get("Flags", "").split() != ["real"]:
        raise RawError(f"{path}: flags {fields.get('Flags')!r}, only real plots are read")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no variable or point count") from None
    if count < 1 or len(names) != count or any(len(row) < 3 or row[0] != str(index) for index, row in enumerate(names)):
        raise RawError(f"{path}: {count} variables announced, {len(names)} listed or badly numbered")

    body = data[end + len(HEADER_END):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data, expected {8 * count * points} for {points} points")
    table = numpy.frombuffer(body, dtype="<f8").reshape(points, count)
    if not numpy.isfinite(table).all():
        raise RawError(f"{path}: values that are not finite")
    vectors = {}
    for index, row in enumerate(names):
        name = row[1].lower()
        if name in vectors:
            raise RawError(f"{path}: {name} twice")
        vectors[name] = table[:, index]
    return vectors


def write(path, vectors, title="test"):
    """The reverse of read, for tests and small tools: the first vector is the scale."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [f"Title: {title}", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = numpy.column_stack([numpy.asarray(vectors[name], dtype="<f8") for name in names])
    Path(path).write_bytes(("\n".join(lines) + "\n").encode("ascii") + HEADER_END + table.tobytes())
