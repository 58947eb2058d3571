# ------------------------------------------------------------------------------
# fake_signoff.py  a signoff that replays stored runs
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

# The case is CORNER_VALUE for a run with --at NAME=VALUE and BENCH_CORNER otherwise; FAKE_CASE
# names one case for every run. Each call's words go to FAKE_CALLS, a line each.
SCRIPT = """#!{python}
import os, re, shutil, sys
from pathlib import Path

words = sys.argv[1:]
with open(os.environ["FAKE_CALLS"], "a") as calls:
    calls.write(" ".join(words) + "\\n")

def option(name):
    return words[words.index(name) + 1] if name in words else None

bench, corner, out, at = words[2], option("--corner"), Path(option("--out")), option("--at")
name = os.environ.get("FAKE_CASE") or (f"{{corner}}_{{at.split('=', 1)[1]}}" if at else f"{{bench}}_{{corner}}")
case = Path(os.environ["FAKE_CASES"]) / name
if not case.is_dir():
    print(f"no stored run {{name}}", file=sys.stderr)
    sys.exit(2)
if out.exists():
    shutil.rmtree(out)
shutil.copytree(case / "spec", out / "spec")
text = (case / "signoff.txt").read_text()
print(text, end="")
sys.exit(1 if re.search(r"(?m)^row \\S+, missed", text) else 0)
"""


def install(tmp_path, cases, case=None):
    """A PATH whose signoff replays the runs stored in cases, and the file of its calls."""
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "signoff"
    tool.write_text(SCRIPT.format(python=sys.executable))
    tool.chmod(0o755)
    calls = tmp_path / "calls.txt"
    env = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}", FAKE_CASES=str(cases),
               FAKE_CALLS=str(calls))
    if case:
        env["FAKE_CASE"] = case
    return env, calls


def calls_of(path):
    return [line.split() for line in Path(path).read_text().splitlines()] if Path(path).exists() else []
