# ==============================================================================
# rawfile.py - ngspice binary raw file reader for benches
# ==============================================================================

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


# Every vector comes back under the name ngspice wrote, as a column of the
# file's real points.
def read_raw(path):
    path = Path(path)
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawFileError(f"{path.name} is not a binary raw file")
    count = points = None
    names = []
    in_variables = False
    # Split on newlines alone: ngspice has been seen to write stray bytes
    # into a name, and some of them count as line breaks to splitlines().
    for line in data[:marker].decode(errors="replace").split("\n"):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables:
            fields = line.split()
            if len(fields) >= 3:
                names.append(fields[1])
    body = data[marker + len(b"Binary:\n"):]
    if count is None or not points or len(names) != count or len(body) != 8 * count * points:
        raise RawFileError(f"{path.name} is truncated or garbled")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}
