"""Reading ngspice wrdata files of one vector: two columns (scale, value) a line."""
from pathlib import Path


def read_columns(path, error, label):
    """The rows of a two-column wrdata file as (float, float) pairs.

    Raises error(message) for a missing file, a line that has not two columns, or a word that is not
    a number; each message starts with label and names the file.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{label}: wrdata file {path} is missing (no such file)")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise error(f"{label}: {path.name} line {number} has {len(words)} columns, not 2")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise error(f"{label}: {path.name} line {number} is not numeric: {line.strip()!r}") from None
    return rows
