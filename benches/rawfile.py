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
    header = data[:marker].decode(errors="replace")
    count = points = None
    for line in header.split("\n"):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            break
    start = header.find("\nVariables:\n")
    if count is None or not points or start < 0:
        raise RawFileError(f"{path.name} is truncated or garbled")
    names = variable_names(header[start + len("\nVariables:\n"):], count, path)
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawFileError(f"{path.name} is truncated or garbled")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


# Each entry is a tab, its index, a tab, the name, a tab and the type. The
# entries are found by their indices in turn, because ngspice has been seen
# to write stray bytes into a name, line breaks and tabs among them, and a
# name then keeps those bytes for the bench to judge.
def variable_names(block, count, path):
    names = []
    position = 0
    for index in range(count):
        lead = f"\t{index}\t"
        if not block.startswith(lead, position):
            raise RawFileError(f"{path.name} is truncated or garbled at variable {index}")
        begin = position + len(lead)
        end = block.find(f"\n\t{index + 1}\t", begin) if index + 1 < count else len(block) - 1
        if end < begin or block[end] != "\n" or "\t" not in block[begin:end]:
            raise RawFileError(f"{path.name} is truncated or garbled at variable {index}")
        names.append(block[begin:end].rsplit("\t", 1)[0])
        position = end + 1
    if position != len(block):
        raise RawFileError(f"{path.name} holds more variables than it counts")
    return names
