# ------------------------------------------------------------------------------
# wrdata.py  reading ngspice wrdata files
# ------------------------------------------------------------------------------
from pathlib import Path


def read_rows(path, error, label, width, header=None):
    """The rows of a wrdata file of width columns, as tuples of floats.

    With header (the names that `set wr_vecnames` writes), the first line must hold exactly those.
    Raises error(message) for a missing file, a wrong header, a line that has not width columns, or a
    word that is not a number; each message starts with label and names the file.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{label}: wrdata file {path} is missing (no such file)")
    lines = [(number, line) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), 1) if line.strip()]
    if header is not None:
        names = tuple(lines[0][1].split()) if lines else ()
        if names != tuple(header):
            raise error(f"{label}: {path.name} header {' '.join(names)!r}, expected {' '.join(header)!r}")
        lines = lines[1:]
    rows = []
    for number, line in lines:
        words = line.split()
        if len(words) != width:
            raise error(f"{label}: {path.name} line {number} has {len(words)} columns, not {width}")
        try:
            rows.append(tuple(float(word) for word in words))
        except ValueError:
            raise error(f"{label}: {path.name} line {number} is not numeric: {line.strip()!r}") from None
    return rows


def read_columns(path, error, label):
    """The rows of a two-column wrdata file as (float, float) pairs."""
    return read_rows(path, error, label, 2)
