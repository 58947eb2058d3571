#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  model parameters from transistors, and its agreement
# ------------------------------------------------------------------------------
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_margin import MarginError, margins      # noqa: E402
from returnmap import LOG_FAILURES as STRICT_LOG  # noqa: E402
from wrdata import read_rows                     # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Sequence (benches/sequence.inc, model/settle_tb.sv)
# ------------------------------------------------------------------------------
FULL_SCALE  = 1.2          # V, the differential full scale of the errors
GAIN        = 2.0
VIN         = 0.3          # V, the differential input of each sample
STEP_START  = 191.7e-9     # second sample's amplify edge: the slew runs' step
STEP_READ   = 248.7e-9     # its end, before the next stage's early phase falls
READS       = {"read2": (373.7e-9, -VIN), "read3": (498.7e-9, +VIN)}
AMPLIFY     = {"read2": 316.7e-9, "read3": 441.7e-9}   # amplify edge of each read's phase
SETTLE_FROM = AMPLIFY["read3"]
ENVELOPE_IN = 15e-9        # envelope window: this far into phase 2, to the read
RECORD_STEP = 1.001e-9     # s, the widest time step allowed inside an envelope window
RELEASE     = 0.1          # share of the peak dynamic current at which the boost counts as off
EQ_FROM     = 250e-9       # third sample's phase 1, after a full-scale output
BAND        = 1.2e-3       # V, 0.1 % of 1.2 V
TIMEOUT     = 3600         # s, each simulator run


# Log lines that void a run: the return-map tool's, but gmin stepping may fail on the way to an
# operating point that source stepping then finds, as in the loop bench under sign-off.
LOG_FAILURES = [(pattern, kind) for pattern, kind in STRICT_LOG if "stepping" not in pattern.pattern]
LOG_FAILURES.append((re.compile(r"source stepping failed", re.I), "no operating point"))


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Simulator runs
# ------------------------------------------------------------------------------
def run(command, folder, log, what):
    """Run a tool in folder with its output in log; raise on a missing tool, a time-out or an exit."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{what}: {command[0]} is not on the PATH")
    try:
        with open(folder / log, "w") as out:
            done = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no end after {TIMEOUT} s (log {folder / log})") from None
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{what}: exit status {done.returncode} (log {folder / log})")
    return text


def check_spice_log(text, what, mark):
    """Raise on a log line that means an unclean run, or a log without the deck's end mark."""
    for line in text.splitlines():
        for pattern, kind in LOG_FAILURES:
            if pattern.search(line):
                raise BenchError(f"{what}: {kind}: {line.strip()}")
    if mark not in text:
        raise BenchError(f"{what}: ngspice stopped before {mark!r}")


def deck_text(template, header, netlist):
    """A deck's text with the corner's header and cells, and the project's paths made absolute."""
    text = template.replace("@HEADER@", f'"{header}"').replace("@NETLIST@", f'"{netlist}"')
    text = text.replace("@ROOT@", str(ROOT))
    return re.sub(r"^(\.include\s+)(benches|cells)/", rf"\g<1>{ROOT}/\g<2>/", text, flags=re.M | re.I)


def loop_deck(header, netlist):
    """The loop bench's own deck, with the header and cells after its title line."""
    lines = (ROOT / "benches" / "loop.sp").read_text().splitlines(keepends=True)
    body = "".join(lines[1:]).replace(".endc", 'echo "loop runs done"\n.endc', 1)
    return deck_text(lines[0] + f".include @HEADER@\n.include @NETLIST@\n" + body, header, netlist)


def printed(text, names, what):
    """The numbers that ngspice or the model printed as `name = value`, each name once."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m and m.group(1).lower() in names:
            name = m.group(1).lower()
            try:
                value = float(m.group(2))
            except ValueError:
                raise BenchError(f"{what}: {name} is not a number: {m.group(2)!r}") from None
            if name in found or not math.isfinite(value):
                raise BenchError(f"{what}: {name} printed twice or not finite")
            found[name] = value
    missing = sorted(set(names) - set(found))
    if missing:
        raise BenchError(f"{what}: not printed: {', '.join(missing)}")
    return found


def read_wave(path, what):
    """time, vd, boost of a wrdata file from model/step.sp."""
    rows = read_rows(path, BenchError, what, 3, header=("time", "vd", "boost"))
    data = np.array(rows, dtype=float)
    if len(data) < 100 or not np.all(np.isfinite(data)):
        raise BenchError(f"{what}: {Path(path).name} is short or holds non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{what}: {Path(path).name} has a garbled time scale")
    return data[:, 0], data[:, 1], data[:, 2]


def read_model_wave(path, what):
    """time (s) and vd of the model's record: time in ns, vd, the boost's state."""
    rows = read_rows(path, BenchError, what, 3)
    data = np.array(rows, dtype=float)
    if len(data) < 100 or not np.all(np.isfinite(data)):
        raise BenchError(f"{what}: {Path(path).name} is short or holds non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{what}: {Path(path).name} has a garbled time scale")
    return data[:, 0] * 1e-9, data[:, 1]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def at(t, v, when, what):
    if when < t[0] or when > t[-1]:
        raise BenchError(f"{what}: {when * 1e9:.1f} ns lies outside the record")
    return float(np.interp(when, t, v))


def crossing(t, v, level, after, what):
    """First time after `after` at which v crosses level, interpolated."""
    k = np.nonzero(t >= after)[0]
    s = np.sign(v[k] - level)
    hit = np.nonzero(s[1:] * s[:-1] <= 0)[0]
    if len(hit) == 0:
        raise BenchError(f"{what}: no crossing of {level:.4f} V after {after * 1e9:.1f} ns")
    i = k[hit[0]]
    if v[i + 1] == v[i]:
        return float(t[i])
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def slew(t, v, start, end, what):
    """Slew of a step from start to end, 20 % to 80 % of it, V/us."""
    v0, v1 = at(t, v, start, what), at(t, v, end, what)
    if abs(v1 - v0) < 0.1:
        raise BenchError(f"{what}: the step is {v1 - v0:.3f} V, too small for a slew")
    t20 = crossing(t, v, v0 + 0.2 * (v1 - v0), start, what)
    t80 = crossing(t, v, v0 + 0.8 * (v1 - v0), start, what)
    if t80 <= t20:
        raise BenchError(f"{what}: the 80 % crossing does not follow the 20 % one")
    return 0.6 * abs(v1 - v0) / (t80 - t20) / 1e6


def dead_time(t, v, start, end, sr_vus, what):
    """Amplify edge to the output's first move, ns: the 10 % crossing less the plain slew's share."""
    v0, v1 = at(t, v, start, what), at(t, v, end, what)
    t10 = crossing(t, v, v0 + 0.1 * (v1 - v0), start, what)
    return max(0.0, (t10 - start) * 1e9 - 0.1 * abs(v1 - v0) / sr_vus * 1e3)


def eq_time(t, v, base, what):
    """Time constant of the output difference's fall under eq in phase 1, ns, from 10 to 40 ns
    after the period's start."""
    v10, v40 = at(t, v, base + 10e-9, what), at(t, v, base + 40e-9, what)
    if v10 * v40 <= 0 or abs(v40) >= abs(v10):
        raise BenchError(f"{what}: the output difference does not decay under eq ({v10:.4f}, {v40:.4f} V)")
    return 30.0 / math.log(v10 / v40)


def level_crossing(t, y, i, level):
    """Time at which y passes level between samples i and i + 1, interpolated."""
    if y[i + 1] == y[i]:
        return float(t[i])
    return float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i]))


def boost_timing(t, boost, start, end, what):
    """Turn-on (ns from the amplify edge to half the peak dynamic current) and release (ns to its
    last fall under RELEASE of the peak), both interpolated. None, None where it never fires."""
    window = (t >= start) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise BenchError(f"{what}: no record of the boost from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    peak = float(np.max(boost[window]))

    # The rest level is taken on an even grid, so that a time step that grows in the settled part
    # of the phase does not move the median.
    rest = float(np.median(np.interp(np.arange(start, end, 0.1e-9), t, boost)))
    if peak <= 10 * max(rest, 1e-9):
        return None, None

    on = np.nonzero(window & (boost >= peak / 2))[0][0]
    held = np.nonzero(window & (boost >= peak * RELEASE))[0][-1]
    if held + 1 >= len(t) or t[held + 1] > end:
        raise BenchError(f"{what}: the boost is still on at {end * 1e9:.1f} ns")
    t_on = float(t[on])
    if on > 0 and t[on - 1] >= start:
        t_on = level_crossing(t, boost, on - 1, peak / 2)
    t_off = level_crossing(t, boost, held, peak * RELEASE)
    return (t_on - start) * 1e9, (t_off - start) * 1e9


def settle_time(t, v, start, end, what):
    """Last time in (start, end] at which v leaves 1.2 mV of its value at end, ns from start,
    interpolated."""
    final = at(t, v, end, what)
    error = np.abs(v - final)
    k = np.nonzero((t > start) & (t <= end) & (error > BAND))[0]
    if len(k) == 0:
        return 0.0
    last = float(t[k[-1]]) if k[-1] + 1 == len(t) else level_crossing(t, error, k[-1], BAND)
    return (last - start) * 1e9


def envelope(t, v, start, end, what):
    """Largest |v(t) - v(end)| over [start, end], V, from a record no coarser than RECORD_STEP there."""
    if start < t[0] or end > t[-1]:
        raise BenchError(f"{what}: the record ({t[0] * 1e9:.1f} to {t[-1] * 1e9:.1f} ns) does not "
                         f"cover the envelope window {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    if np.max(np.diff(times)) > RECORD_STEP:
        raise BenchError(f"{what}: a time step of {np.max(np.diff(times)) * 1e9:.3f} ns inside the "
                         f"envelope window, over {RECORD_STEP * 1e9:.3f} ns")
    final = at(t, v, end, what)
    values = np.concatenate(([at(t, v, start, what)], v[inside], [final]))
    return float(np.max(np.abs(values - final)))


def envelopes(t, v, what):
    """The settling envelope of each read's amplify phase, V."""
    return {name: envelope(t, v, AMPLIFY[name] + ENVELOPE_IN, when, f"{what}, {name}")
            for name, (when, _) in READS.items()}


def envelope_db(model, transistor):
    """Each read's model envelope over the transistors', dB, and the larger magnitude of the two."""
    ratios = {}
    for name in READS:
        if not (model[name] > 0 and transistor[name] > 0):
            raise BenchError(f"{name}: an envelope of zero cannot be compared "
                             f"(model {model[name]:.3g} V, transistors {transistor[name]:.3g} V)")
        ratios[name] = 20 * math.log10(model[name] / transistor[name])
    return max(abs(value) for value in ratios.values()), ratios


def error_pct(read, vin):
    """End-of-phase error against twice the input, % of the 1.2 V full scale, signed."""
    return (read - GAIN * vin) / FULL_SCALE * 100


def agreement(model, transistor):
    """The worst difference of the model's and the transistors' end-of-phase errors, % of 1.2 V."""
    return max(abs(error_pct(model[name], vin) - error_pct(transistor[name], vin))
               for name, (_, vin) in READS.items())


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def loop_figures(text, folder):
    """a0_db from the loop deck's log, and the differential loop's crossovers and margin from its
    loop gain files in folder."""
    loop = printed(text, {"a0_db"}, "loop run")
    try:
        loop.update(margins(folder))
    except MarginError as err:
        raise BenchError(f"loop run: {err}") from None
    for name in ("fc_dm_mhz", "fc_dm_boost_mhz"):
        if not loop[name] > 0:
            raise BenchError(f"loop run: {name} is {loop[name]:.4g}, no crossover to set the model's settling")
    return loop


def transistor_runs(workdir, header, netlist):
    """Parameters and reads from the transistor runs of one corner."""
    (workdir / "loop.sp").write_text(loop_deck(header, netlist))
    text = run(["ngspice", "-b", "loop.sp"], workdir, "loop.log", "loop run")
    check_spice_log(text, "loop run", "loop runs done")
    loop = loop_figures(text, workdir)

    (workdir / "step.sp").write_text(deck_text((ROOT / "model" / "step.sp").read_text(), header, netlist))
    text = run(["ngspice", "-b", "step.sp"], workdir, "step.log", "step runs")
    check_spice_log(text, "step runs", "step runs done")
    plain = read_wave(workdir / "step_plain.txt", "plain run")
    offset = read_wave(workdir / "step_offset.txt", "offset run")
    settle = read_wave(workdir / "step_settle.txt", "settle run")

    p = {"a0_db": loop["a0_db"], "fc_mhz": loop["fc_dm_mhz"], "fc_boost_mhz": loop["fc_dm_boost_mhz"],
         "pm_diff_deg": loop["pm_diff_deg"]}
    p["sr_plain_vus"] = slew(plain[0], plain[1], STEP_START, STEP_READ, "plain run")
    p["sr_boost_vus"] = slew(settle[0], settle[1], STEP_START, STEP_READ, "settle run")
    p["dead_ns"] = dead_time(plain[0], plain[1], STEP_START, STEP_READ, p["sr_plain_vus"], "plain run")
    p["eq_ns"] = eq_time(settle[0], settle[1], EQ_FROM, "settle run")
    t_on, t_off = boost_timing(settle[0], settle[2], STEP_START, STEP_READ, "settle run")
    p["boost_on_ns"] = 9999.0 if t_on is None else t_on
    p["boost_release_ns"] = 9999.0 if t_off is None else t_off
    p["vos_mv"] = at(offset[0], offset[1], STEP_READ, "offset run") / GAIN * 1e3
    reads = {name: at(settle[0], settle[1], when, "settle run") for name, (when, _) in READS.items()}
    reads["settle_ns"] = settle_time(settle[0], settle[1], SETTLE_FROM, READS["read3"][0], "settle run")
    reads["envelope"] = envelopes(settle[0], settle[1], "settle run")
    return p, reads


def model_run(workdir, p, vdd, e_th_mv, what):
    """The model on the settle sequence in workdir: its printed reads and its record."""
    workdir.mkdir(parents=True, exist_ok=True)
    values = {"A0": 10 ** (p["a0_db"] / 20), "BETA": 0.43, "FC_MHZ": p["fc_mhz"],
              "FC_BOOST_MHZ": p["fc_boost_mhz"],
              "VOS_MV": p["vos_mv"], "SR_PLAIN": p["sr_plain_vus"], "SR_BOOST": p["sr_boost_vus"],
              "E_TH_MV": e_th_mv, "T_ON_NS": p["boost_on_ns"], "T_DEAD_NS": p["dead_ns"],
              "T_EQ_NS": p["eq_ns"], "VDD": vdd}
    command = ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-o", "model.vvp", "-s", "settle_tb"]
    command += [f"-Psettle_tb.{name}={value:.9g}" for name, value in values.items()]
    command += [str(ROOT / "model" / "furrow_slew.sv"), str(ROOT / "model" / "settle_tb.sv")]
    run(command, workdir, "model_build.log", f"{what} build")
    text = run(["vvp", "-n", "model.vvp"], workdir, "model.log", what)
    if "model done" not in text:
        raise BenchError(f"{what}: no end mark")
    reads = printed(text, set(READS), what)
    t, vd = read_model_wave(workdir / "model_wave.txt", what)
    return reads, t, vd


def release_level(workdir, p, vdd):
    """The model's release level, mV: its own error, boosted throughout, at the instant the
    transistors' boost lets go in the second sample. The model then ends its boost when the
    transistors do."""
    if p["boost_release_ns"] >= 9999.0:
        return 0.0
    _, t, vd = model_run(workdir / "release", p, vdd, 0.0, "model release run")
    when = STEP_START + p["boost_release_ns"] * 1e-9
    return abs(at(t, vd, STEP_READ, "model release run") - at(t, vd, when, "model release run")) * 1e3


def model_reads(workdir, p, vdd):
    """The model's reads, settling time and envelopes on the settle sequence."""
    reads, t, vd = model_run(workdir, p, vdd, p["e_th_mv"], "model run")
    reads["settle_ns"] = settle_time(t, vd, SETTLE_FROM, READS["read3"][0], "model run")
    reads["envelope"] = envelopes(t, vd, "model run")
    return reads


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's parameters from transistor runs, and "
                                     "its end-of-phase error and settling envelope against the "
                                     "transistors'.")
    parser.add_argument("--netlist", required=True, help="the cells' netlist ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", required=True, help="model and option lines ($SIGNOFF_HEADER)")
    parser.add_argument("--workdir", required=True, help="the run's folder ($SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, required=True, help="the corner's supply ($SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        p, transistor = transistor_runs(workdir, Path(args.header).resolve(), Path(args.netlist).resolve())
        p["e_th_mv"] = release_level(workdir, p, args.vdd)
        model = model_reads(workdir, p, args.vdd)
        worst_db, ratios = envelope_db(model["envelope"], transistor["envelope"])
    except BenchError as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 1

    print(f"delta_pct = {agreement(model, transistor):.6g}")
    print(f"envelope_db = {worst_db:.6g}")
    for name, value in p.items():
        print(f"{name} = {value:.6g}")
    for name, (_, vin) in READS.items():
        print(f"error_{name}_transistor_pct = {error_pct(transistor[name], vin):.6g}")
        print(f"error_{name}_model_pct = {error_pct(model[name], vin):.6g}")
    for name in READS:
        print(f"envelope_{name}_transistor_mv = {transistor['envelope'][name] * 1e3:.6g}")
        print(f"envelope_{name}_model_mv = {model['envelope'][name] * 1e3:.6g}")
        print(f"envelope_{name}_db = {ratios[name]:.6g}")
    print(f"settle_transistor_ns = {transistor['settle_ns']:.6g}")
    print(f"settle_model_ns = {model['settle_ns']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
