# ============================================================================
# rawfile.py  Reader for ngspice binary raw files
# ============================================================================

import numpy as np


class RawFileError(ValueError):
    pass


def read_raw(path):
    """Return {name: array} for the first real plot of an ngspice binary raw file."""
    with open(path, "rb") as handle:
        data = handle.read()

    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise RawFileError(f"{path}: no binary section")
    header = data[:split].decode("latin-1").splitlines()
    body = data[split + len(marker):]

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()

    if "complex" in fields.get("flags", "").lower():
        raise RawFileError(f"{path}: complex data is not read here")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: garbled header") from error
    if count != len(names) or count == 0:
        raise RawFileError(f"{path}: {count} variables declared, {len(names)} listed")

    values = np.frombuffer(body[: len(body) // 8 * 8], dtype="<f8")
    if values.size < count * points:
        raise RawFileError(f"{path}: {values.size} values, {count * points} expected")
    table = values[: count * points].reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
