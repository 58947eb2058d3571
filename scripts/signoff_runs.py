# ------------------------------------------------------------------------------
# signoff_runs.py  rows of a configuration, netlists of a run
# ------------------------------------------------------------------------------
import math
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RowError(Exception):
    """A configuration whose rows can't be read."""


def spec_rows(config):
    """{name: row} of every [[spec]] in config and the files it includes, paths from the project's root."""
    found = {}
    seen = set()

    def load(path):
        path = Path(path) if Path(path).is_absolute() else ROOT / path
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RowError(f"{path}: {error}") from None
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            load(name)
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise RowError(f"{path}: a [[spec]] row without a name or a figure")
            if row["name"] in found:
                raise RowError(f"{path}: row {row['name']} is defined twice")
            if "min" not in row and "max" not in row:
                raise RowError(f"{path}: row {row['name']} has no limit")
            found[row["name"]] = row

    load(config)
    return found


def margin(row, value):
    """Distance of value inside the row's limits; negative outside, -inf for a value that is no number."""
    if not math.isfinite(value):
        return -math.inf
    room = [value - row["min"]] if "min" in row else []
    room += [row["max"] - value] if "max" in row else []
    return min(room)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"= {row['min']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return f"≥ {row['min']:g}{unit}" if "min" in row else f"≤ {row['max']:g}{unit}"


def netlists(output):
    """Which netlists a run of signoff sim took, from its closing line."""
    match = re.search(r"(?m)^Not a sign-off\. (.*?); runs in", output)
    if not match:
        return "netlists not named by signoff"
    core = "ota schematic" if re.search(r"\bota\b", match[1]) else "ota extracted"
    return f"{core}; {match[1][0].lower()}{match[1][1:]}"
