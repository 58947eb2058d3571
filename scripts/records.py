#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py  long records on the model
# ------------------------------------------------------------------------------

import argparse
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

ROOT  = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "furrow_slew.sv"
BENCH = ROOT / "model" / "records_tb.sv"
TOP   = "records_tb"

COMPILE_S = 120
RUN_S     = 3600          # each vvp run; a 4104-period record takes about 200 s on one core

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The model bench's parameters in the CI run of 2de6557 (note "The real-number model and its
# bench", Table 3).
# name:        A0      fc      fc boosted  slew plain  slew boosted  boost on  offset    release  dead    eq fall
#              dB      MHz     MHz         V/us        V/us          ns        mV        mV       ns      ns
CORNER_TABLE = {
    "typ":       (68.518, 41.697,  98.550,  52.562,  201.98,  3.8006,  -0.02130,  17.843,  1.8124, 25.791),
    "slow":      (61.948, 30.467,  73.273,  43.708,  118.94,  5.7858,  -0.00507, 152.03,   2.6505, 41.035),
    "slow_cold": (65.265, 37.840,  89.763,  43.063,  111.50,  5.0051,  -0.04585, 336.42,   2.2061, 49.974),
    "fast":      (72.992, 55.856, 131.252,  63.648,  266.06,  2.8140,  -0.02440,  72.301,  1.2027, 18.515),
}
BETA = 0.43


def parameters(corner, plain=False):
    """The model's parameters at a corner; plain: the boost off (its slew and crossover the plain ones)."""
    a0_db, fc, fc_boost, sr_plain, sr_boost, t_on, vos, e_th, dead, eq = CORNER_TABLE[corner]
    values = dict(BETA=BETA, A0=10 ** (a0_db / 20), FC_MHZ=fc, FC_BOOST_MHZ=fc_boost, SR_PLAIN=sr_plain,
                  SR_BOOST=sr_boost, T_ON_NS=t_on, VOS_MV=vos, E_TH_MV=e_th, T_DEAD_NS=dead, T_EQ_NS=eq)
    if plain:
        values.update(SR_BOOST=sr_plain, FC_BOOST_MHZ=fc)
    return values


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

GAIN       = 2.0
FULL_SCALE = 1.2             # V, output difference
LSB        = 1.2 / 1024      # V, 10-bit converter on 1.2 V
FS_HZ      = 8e6

COUNT      = 4096
BINS       = (53, 509, 1021, 1531, 2039)     # prime: coherent, no repeated sample
VIN_PEAK   = 0.3             # V, differential input: 0.6 V peak at the output
PHASE      = 0.25            # rad
WARM       = 8               # periods before each record

LEVELS     = 257
VIN_SPAN   = 0.3             # V, ±, differential input
HOLD       = 3               # periods a level; the last is read

STEPS_MV   = (20, 50, 100, 200, 300, 400, 600, 800, 1000, 1200)    # output step
STEP_RUN   = 4               # periods a size: -S/2, +S/2, -S/2, +S/2 at the output; the last read
BAND_REL   = 1e-3            # of the step itself
BAND_FIXED = 1.2e-3          # V, 0.1 % of the 1.2 V step

WAVE_ROWS  = 2855            # records_tb: 0.01 to 57.09 ns after the amplify edge, 0.02 ns apart
WAVE_FIRST = 0.01
WAVE_STEP  = 0.02
MATCH_V    = 1e-9            # sampled input against the stimulus

RECORDS    = ("sfdr", "static", "step")


class RecordError(Exception):
    """A record that gives no figure."""


def fin_mhz(tone_bin):
    return tone_bin * FS_HZ / COUNT / 1e6


def sine_inputs(tone_bin):
    """WARM periods then COUNT samples of a coherent sine; the record starts at k = 0."""
    k = np.arange(-WARM, COUNT)
    return VIN_PEAK * np.sin(2 * np.pi * tone_bin * k / COUNT + PHASE)


def static_inputs():
    return np.repeat(np.linspace(-VIN_SPAN, VIN_SPAN, LEVELS), HOLD)


def step_inputs():
    """Input per period and the periods whose amplify phase is recorded."""
    inputs, waves = [], []
    for size in STEPS_MV:
        half = size * 1e-3 / GAIN / 2
        inputs += [-half, half] * (STEP_RUN // 2)
        waves.append(len(inputs) - 1)
    return np.array(inputs), waves


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def sfdr(record, tone_bin):
    """(sfdr_dbc, spur_bin, tone amplitude) of a coherent record, no window, DC left out."""
    record = np.asarray(record, dtype=float)
    count = len(record)
    if count < 8 or not np.all(np.isfinite(record)):
        raise RecordError(f"sfdr: a record of {count} samples, or with non-finite values")
    if not 0 < tone_bin < count / 2:
        raise RecordError(f"sfdr: bin {tone_bin} lies outside 1..{count // 2 - 1}")
    try:
        return spectrum.sfdr(record, tone_bin)
    except spectrum.SpectrumError as error:
        raise RecordError(f"sfdr: {error}") from None


def transfer(vin, vout):
    """Least-squares line of vout on vin against the gain of 2: gain error, offset and INL."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if len(vin) < 3 or len(vin) != len(vout) or not np.all(np.isfinite(vin) & np.isfinite(vout)):
        raise RecordError("transfer: fewer than 3 levels, unequal lengths or non-finite values")
    if np.ptp(vin) <= 0:
        raise RecordError("transfer: the input does not move")
    slope, intercept = np.polyfit(vin, vout, 1)
    deviation = vout - (slope * vin + intercept)
    worst = int(np.argmax(np.abs(deviation)))
    return {
        "gain_error_pct": (slope / GAIN - 1) * 100,
        "offset_mv":      intercept * 1e3,
        "inl_pct":        abs(deviation[worst]) / FULL_SCALE * 100,
        "inl_lsb":        abs(deviation[worst]) / LSB,
        "inl_signed_uv":  deviation[worst] * 1e6,
        "inl_at_vin_mv":  vin[worst] * 1e3,
    }


def settle_time(t_ns, v, final, band):
    """ns after which v stays within band of final: the last row outside, then linear to the edge.
    None when the last row lies outside (not settled within the phase)."""
    t_ns, v = np.asarray(t_ns, dtype=float), np.asarray(v, dtype=float)
    if band <= 0 or len(t_ns) < 2 or len(t_ns) != len(v):
        raise RecordError("settle: a band that is not positive, or fewer than 2 rows")
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        return float(t_ns[0])
    i = int(outside[-1])
    if i == len(v) - 1:
        return None
    edge = final + band * np.sign(v[i] - final)
    return float(t_ns[i] + (edge - v[i]) * (t_ns[i + 1] - t_ns[i]) / (v[i + 1] - v[i]))


def worst(values, pick):
    """(key, value) of the worst entry: pick min or max; None values (not settled) are worst of all."""
    if not values:
        raise RecordError("worst: no values")
    unsettled = [key for key, value in values.items() if value is None]
    if unsettled:
        return unsettled[0], None
    key = pick(values, key=values.get)
    return key, values[key]


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_stimulus(path, inputs, waves=()):
    flagged = set(waves)
    lines = [f"{len(inputs)}"] + [f"{v:.17e} {1 if k in flagged else 0}" for k, v in enumerate(inputs)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_samples(path, count):
    """(vin, vout) of a records_tb output: rows 'k vin vout', k = 0..count-1, then 'done count'."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path.name}: missing (no such file)")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[-1].strip() != f"done {count}":
        raise RecordError(f"{path.name}: no 'done {count}' line: the bench stopped early")
    rows = lines[:-1]
    if len(rows) != count:
        raise RecordError(f"{path.name}: {len(rows)} samples, not {count}")
    data = np.empty((count, 2))
    for k, line in enumerate(rows):
        words = line.split()
        if len(words) != 3 or words[0] != str(k):
            raise RecordError(f"{path.name}: line {k + 1} is not sample {k}: {line.strip()!r}")
        try:
            data[k] = float(words[1]), float(words[2])
        except ValueError:
            raise RecordError(f"{path.name}: line {k + 1} is not numeric: {line.strip()!r}") from None
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path.name}: non-finite values")
    return data[:, 0], data[:, 1]


def read_waves(path, periods):
    """{k: (t_ns, vd)} of a records_tb wave file, WAVE_ROWS rows for each of the periods."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path.name}: missing (no such file)")
    rows = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            rows.setdefault(int(words[0]), []).append((float(words[1]), float(words[2])))
        except ValueError:
            raise RecordError(f"{path.name}: line {number} is garbled: {line.strip()!r}") from None
    if sorted(rows) != sorted(periods):
        raise RecordError(f"{path.name}: waves of periods {sorted(rows)}, not {sorted(periods)}")
    waves = {}
    expected = WAVE_FIRST + WAVE_STEP * np.arange(WAVE_ROWS)
    for k, found in rows.items():
        data = np.array(found)
        if len(data) != WAVE_ROWS or not np.allclose(data[:, 0], expected, atol=1e-3):
            raise RecordError(f"{path.name}: period {k} has {len(data)} rows, or a garbled time scale")
        if not np.all(np.isfinite(data)):
            raise RecordError(f"{path.name}: period {k} holds non-finite values")
        waves[k] = (data[:, 0], data[:, 1])
    return waves


def check_inputs(name, sampled, inputs):
    """The input the model took against the stimulus: a missed sample shows here."""
    bad = np.nonzero(np.abs(np.asarray(sampled) - np.asarray(inputs)) > MATCH_V)[0]
    if len(bad):
        k = int(bad[0])
        raise RecordError(f"{name}: period {k} sampled {sampled[k]:.9g} V against {inputs[k]:.9g} V "
                          f"({len(bad)} periods differ)")


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise RecordError(f"{name} is not on PATH: the records cannot run")
    return path


def call(what, command, seconds, workdir, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, errors="replace",
                              timeout=seconds, cwd=workdir, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise RecordError(f"{what}: timed out after {seconds} s") from None
    except OSError as error:
        raise RecordError(f"{what}: could not start: {error}") from None
    (workdir / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RecordError(f"{what}: exit status {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def build(workdir, name, values):
    for source in (MODEL, BENCH):
        if not source.is_file():
            raise RecordError(f"{source} is missing")
    image = workdir / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-I", str(ROOT / "model"), "-s", TOP, "-o", str(image)]
    command += [f"-P{TOP}.{key}={value:.9g}" for key, value in values.items()]
    built = call(f"iverilog ({name})", command + [str(MODEL), str(BENCH)], COMPILE_S, workdir,
                 f"{name}.build.log")
    if built.stdout or built.stderr:
        print(f"records: iverilog ({name}): {built.stdout}{built.stderr}", file=sys.stderr, end="")
    if not image.is_file():
        raise RecordError(f"iverilog ({name}): no image written")
    return image


def simulate(workdir, image, name, inputs, waves, seconds):
    """(sampled vin, vout, waves) of one run of the bench on a stimulus."""
    stim, out, wave = (workdir / f"{name}.{ext}" for ext in ("stim", "out", "wave"))
    for path in (out, wave):
        path.unlink(missing_ok=True)
    write_stimulus(stim, inputs, waves)
    done = call(f"vvp ({name})", [tool("vvp"), "-n", str(image), f"+stim={stim.name}",
                                  f"+out={out.name}", f"+wave={wave.name}"], seconds, workdir,
                f"{name}.log")
    if f"records_tb done {len(inputs)}" not in done.stdout or "records_tb:" in done.stdout or done.stderr:
        raise RecordError(f"vvp ({name}): no end mark, or an error:\n{done.stdout}{done.stderr}")
    sampled, vout = read_samples(out, len(inputs))
    check_inputs(name, sampled, inputs)
    return sampled, vout, read_waves(wave, waves)


# ------------------------------------------------------------------------------
# Figures of each record
# ------------------------------------------------------------------------------

def sfdr_record(run, tone_bin):
    inputs = sine_inputs(tone_bin)
    sampled, vout, _ = run("boost", f"sfdr_{tone_bin}", inputs, [])
    dbc, spur, amplitude = sfdr(vout[WARM:], tone_bin)
    floor, _, _ = sfdr(sampled[WARM:], tone_bin)
    return {"dbc": dbc, "spur": spur, "amplitude": amplitude, "floor": floor}


def static_record(run):
    inputs = static_inputs()
    sampled, vout, _ = run("boost", "static", inputs, [])
    last = np.arange(HOLD - 1, len(inputs), HOLD)
    return transfer(sampled[last], vout[last])


def step_record(run, variant):
    inputs, periods = step_inputs()
    _, vout, waves = run(variant, f"step_{variant}", inputs, periods)
    figures = {}
    for size, k in zip(STEPS_MV, periods):
        step = vout[k] - vout[k - 1]
        if abs(step - size * 1e-3) > 0.01 * size * 1e-3:
            raise RecordError(f"step_{variant}: the {size} mV step reads {step * 1e3:.4g} mV")
        t_ns, vd = waves[k]
        figures[size] = (settle_time(t_ns, vd, vout[k], BAND_REL * abs(step)),
                         settle_time(t_ns, vd, vout[k], BAND_FIXED))
    return figures


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def ns(value):
    return "not settled" if value is None else f"{value:.2f}"


def figures_lines(results):
    lines = []
    sfdrs = results.get("sfdr", {})
    for tone_bin, r in sfdrs.items():
        if isinstance(r, dict):
            lines.append(f"sfdr_bin{tone_bin}_dbc = {r['dbc']:.2f}")
    if sfdrs and all(isinstance(r, dict) for r in sfdrs.values()):
        tone_bin, value = worst({b: r["dbc"] for b, r in sfdrs.items()}, min)
        lines.append(f"sfdr_worst_dbc = {value:.2f}")
        lines.append(f"sfdr_worst_fin_mhz = {fin_mhz(tone_bin):.4f}")
    if isinstance(results.get("static"), dict):
        r = results["static"]
        lines += [f"gain_error_pct = {r['gain_error_pct']:.5f}", f"offset_mv = {r['offset_mv']:.5f}",
                  f"inl_pct = {r['inl_pct']:.3e}", f"inl_lsb = {r['inl_lsb']:.3e}"]
    for variant in ("boost", "plain"):
        r = results.get(f"step_{variant}")
        if isinstance(r, dict):
            for size, (rel, _) in r.items():
                lines.append(f"settle_{variant}_{size}mv_ns = {ns(rel)}")
            size, value = worst({s: rel for s, (rel, _) in r.items()}, max)
            lines.append(f"settle_{variant}_worst_ns = {ns(value)}")
            lines.append(f"settle_{variant}_worst_step_mv = {size}")
    return lines


def table(corner, results, seconds, jobs):
    out = [f"Records on the model at {corner} (scripts/records.py, {seconds:.0f} s on {jobs} "
           f"Icarus runs at a time).", ""]
    sfdrs = results.get("sfdr")
    out.append(f"SFDR, {COUNT}-point coherent record, {VIN_PEAK} V peak differential input, no window:")
    out.append("")
    if sfdrs:
        out += ["| fin (MHz) | Bin | SFDR (dBc) | Largest spur (bin) | Tone (V peak) | Input record's SFDR (dBc) |",
                "|---|---|---|---|---|---|"]
        for b, x in sfdrs.items():
            if isinstance(x, dict):
                out.append(f"| {fin_mhz(b):.4f} | {b} | {x['dbc']:.2f} | {x['spur']} | {x['amplitude']:.6f} | "
                           f"{x['floor']:.1f} |")
            else:
                out.append(f"| {fin_mhz(b):.4f} | {b} | not run: {x.splitlines()[0]} | | | |")
    else:
        out.append("not run: not chosen")
    out.append("")
    r = results.get("static")
    out.append(f"Static transfer, {LEVELS} levels over ±{VIN_SPAN} V differential input, each held "
               f"{HOLD} periods, the last read:")
    out.append("")
    if r is None:
        out.append("not run: not chosen")
    elif isinstance(r, dict):
        out += ["| Gain error (%) | Offset, output (mV) | INL (% of 1.2 V) | INL (LSB, 10 bit) | "
                "INL at vin (mV) |", "|---|---|---|---|---|",
                f"| {r['gain_error_pct']:.5f} | {r['offset_mv']:.5f} | {r['inl_pct']:.3e} | "
                f"{r['inl_lsb']:.3e} | {r['inl_at_vin_mv']:.1f} |"]
    else:
        out.append(f"not run: {r.splitlines()[0]}")
    out.append("")
    boost, plain = results.get("step_boost"), results.get("step_plain")
    out.append("Settling from the amplify edge, output stepped between −S/2 and +S/2, rising step read; "
               "band 0.1 % of the step itself, and 1.2 mV; plain is the boost off (SR_BOOST = SR_PLAIN, "
               "FC_BOOST_MHZ = FC_MHZ):")
    out.append("")
    if boost is None and plain is None:
        out.append("not run: not chosen")
    elif isinstance(boost, dict) or isinstance(plain, dict):
        out += ["| Step S (mV) | Band (µV) | Boosted (ns) | Plain (ns) | Boosted, 1.2 mV (ns) | "
                "Plain, 1.2 mV (ns) |", "|---|---|---|---|---|---|"]
        for size in STEPS_MV:
            cells = []
            for r in (boost, plain):
                cells.append(ns(r[size][0]) if isinstance(r, dict) else "not run")
            for r in (boost, plain):
                cells.append(ns(r[size][1]) if isinstance(r, dict) else "not run")
            out.append(f"| {size} | {BAND_REL * size * 1e3:.0f} | " + " | ".join(cells) + " |")
    for name, r in (("boosted", boost), ("plain", plain)):
        if r is not None and not isinstance(r, dict):
            out += ["", f"{name}: not run: {r.splitlines()[0]}"]
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="long records on the model at one corner: SFDR, "
                                     "static transfer and settling against step size")
    parser.add_argument("--corner", choices=sorted(CORNER_TABLE), default="typ")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--table", type=Path, required=True, help="Markdown table of the results")
    parser.add_argument("--records", default=",".join(RECORDS),
                        help=f"comma-separated subset of {', '.join(RECORDS)} (default all)")
    parser.add_argument("--bins", default=",".join(map(str, BINS)),
                        help=f"tone bins of the SFDR records, odd, below {COUNT // 2} (default all)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="Icarus runs at a time")
    parser.add_argument("--timeout", type=float, default=RUN_S, help="seconds for each vvp run")
    args = parser.parse_args(argv)
    chosen = [name for name in args.records.split(",") if name]
    if not chosen or any(name not in RECORDS for name in chosen):
        print(f"records: --records {args.records!r}: choose from {', '.join(RECORDS)}", file=sys.stderr)
        return 2
    try:
        bins = [int(b) for b in args.bins.split(",") if b]
    except ValueError:
        bins = []
    if not bins or any(b % 2 == 0 or not 0 < b < COUNT // 2 for b in bins):
        print(f"records: --bins {args.bins!r}: odd bins between 0 and {COUNT // 2}", file=sys.stderr)
        return 2

    start = time.monotonic()
    workdir = (args.workdir / args.corner).resolve()
    try:
        workdir.mkdir(parents=True, exist_ok=True)
        variants = {"boost": parameters(args.corner)}
        if "step" in chosen:
            variants["plain"] = parameters(args.corner, plain=True)
        images = {name: build(workdir, name, values) for name, values in variants.items()}
    except (RecordError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    def run(variant, name, inputs, waves):
        return simulate(workdir, images[variant], name, inputs, waves, args.timeout)

    tasks = {}
    if "sfdr" in chosen:
        tasks.update({("sfdr", b): (sfdr_record, run, b) for b in bins})
    if "static" in chosen:
        tasks[("static",)] = (static_record, run)
    if "step" in chosen:
        tasks.update({(f"step_{v}",): (step_record, run, v) for v in ("boost", "plain")})

    def guarded(task):
        function, *rest = task
        try:
            return function(*rest)
        except (RecordError, OSError) as error:
            return error

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = dict(zip(tasks, pool.map(guarded, tasks.values())))

    results, failures = {"sfdr": {}} if "sfdr" in chosen else {}, []
    for key, value in done.items():
        if isinstance(value, Exception):
            failures.append(f"{'_'.join(map(str, key))}: {value}")
            value = str(value)
        if key[0] == "sfdr":
            results["sfdr"][key[1]] = value
        else:
            results[key[0]] = value

    seconds = time.monotonic() - start
    try:
        args.table.parent.mkdir(parents=True, exist_ok=True)
        args.table.write_text(table(args.corner, results, seconds, args.jobs))
        lines = figures_lines(results)
    except (RecordError, OSError) as error:
        failures.append(str(error))
        lines = []
    print(f"corner = {args.corner}")
    for line in lines:
        print(line)
    print(f"run_time_s = {seconds:.0f}")
    for failure in failures:
        print(f"records: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
