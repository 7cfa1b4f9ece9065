# ---------------------------------------------------------------------------
# post.py  bench figures from the records that the decks write
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from r2r import measure


def read_text(name):
    """A file that the deck wrote in its run folder."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    try:
        return path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"no record {path}: {error.strerror}") from None


def read_record(name, columns):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    lines = read_text(name).split("\n")
    header = lines[0].split()
    missing = [column for column in columns if column not in header]
    if missing:
        raise measure.MeasureError(f"{name} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise measure.MeasureError(f"{name} line {number} is not numbers: {line.strip()[:60]}") from None
        if len(words) != len(header):
            raise measure.MeasureError(f"{name} line {number} has {len(words)} values, not {len(header)}")
    if not rows:
        raise measure.MeasureError(f"{name} holds no data")
    table = np.array(rows)
    return [table[:, header.index(column)] for column in columns]


def complex_columns(name, stems):
    columns = read_record(name, ["frequency"] + [f"{stem}{part}" for stem in stems for part in ("r", "i")])
    values = [columns[1 + 2 * n] + 1j * columns[2 + 2 * n] for n in range(len(stems))]
    return columns[0], values


def pairs(text):
    return [tuple(float(x) for x in item.split(":")) for item in text.split(",")]


# ---------------------------------------------------------------- figures

def double_injection_record(voltage, current):
    """Frequency and loop gain from the records of the two injections."""
    frequency, (vx, vy) = complex_columns(voltage, ["vx", "vy"])
    frequency_i, (ix, iy) = complex_columns(current, ["ix", "iy"])
    if len(frequency) != len(frequency_i) or np.any(frequency != frequency_i):
        raise measure.MeasureError("the two injections were run on different frequencies")
    return frequency, measure.double_injection(vx, vy, ix, iy)


def loop(arguments):
    frequency, loop_gain = double_injection_record(arguments.voltage, arguments.current)
    ugb, margin = measure.loop_margin(frequency, loop_gain)
    return {"ugb_mhz": ugb / 1e6, "pm_deg": margin}


def settle(arguments):
    time, value = read_record(arguments.record, ["time", arguments.node])
    worst = 0.0
    targets = [arguments.base + float(x) for x in arguments.offsets.split(",")]
    for (start, stop), target in zip(pairs(arguments.steps), targets, strict=True):
        taken, final = measure.settling_time(time, value, start, stop)
        if abs(final - target) > arguments.match:
            raise measure.MeasureError(f"settled at {final:.4f} V, not at {target:.4f} V")
        worst = max(worst, taken)
    return {arguments.figure: worst * arguments.scale}


def startup(arguments):
    time, out, vctln, vctlp = read_record(arguments.record, ["time", arguments.node, "vctln", "vctlp"])
    reference = read_record(arguments.reference, ["vctln", "vctlp"])
    stop = time[-1]
    taken, final = measure.settling_time(time, out, 0.0, stop)
    if abs(final - arguments.target) > arguments.match:
        raise measure.MeasureError(f"out settles at {final:.4f} V, not at {arguments.target:.4f} V")
    times = [taken]
    for control, (level,) in zip((vctln, vctlp), reference):
        times.append(measure.entry_time(time, control, level, arguments.band))
    return {"t_start_us": max(times) * 1e6}


def noise(arguments):
    """The largest contributions that the deck printed, as text: each
    MOSFET's total and each resistor's body and heads together."""
    text = read_text(arguments.log)
    devices = {name: float(value) for name, value in re.findall(r"(?m)^onoise\.(\S+?)\s*=\s*(\S+)$", text)
               if not re.search(r"\.(1overf|id|ig[bds]|rb[a-z]{2}|r[dsg])$", name)}
    resistors = {}
    for name, value in re.findall(r"(?m)^onoise_(r\S*?)\s*=\s*(\S+)$", text):
        if re.search(r"_(1overf|thermal)$", name):
            continue
        name = re.sub(r"\.r(body|head)$", "", name)
        resistors[name] = math.hypot(resistors.get(name, 0.0), float(value))
    devices.update(resistors)
    if not devices:
        raise measure.MeasureError(f"{arguments.log} lists no noise source")
    total = math.sqrt(sum(value ** 2 for value in devices.values()))
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:arguments.top]:
        print(f"contributor {name:60s} {value * 1e9:7.2f} nV/rtHz {100 * value ** 2 / total ** 2:5.1f} %")
    return {}


def offset(arguments):
    time, value = read_record(arguments.record, ["time", arguments.node])
    final = measure.final_value(time, value, arguments.start, arguments.stop)
    return {"vos_mv": (final - arguments.reference) * 1e3}


def gm(arguments):
    (values,) = read_record(arguments.record, ["gm"])
    return {"gm_var_pct": measure.variation_pct(values, arguments.points)}


def distortion(arguments):
    time, value = read_record(arguments.record, ["time", arguments.node])
    return {"hd_dbc": measure.worst_harmonic_dbc(time, value, arguments.frequency, arguments.start, arguments.periods)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("loop")
    one.add_argument("--voltage", default="vinj.dat")
    one.add_argument("--current", default="iinj.dat")
    one.set_defaults(run=loop)

    one = commands.add_parser("settle")
    one.add_argument("--record", default="settle.dat")
    one.add_argument("--node", default="v(out)")
    one.add_argument("--steps", required=True, help="start:stop,... in s")
    one.add_argument("--base", type=float, required=True, help="input level before the first step, V")
    one.add_argument("--offsets", required=True, help="expected final values less base, V")
    one.add_argument("--match", type=float, default=10e-3)
    one.add_argument("--figure", default="t_settle_ns")
    one.add_argument("--scale", type=float, default=1e9)
    one.set_defaults(run=settle)

    one = commands.add_parser("startup")
    one.add_argument("--record", default="startup.dat")
    one.add_argument("--reference", default="startop.dat")
    one.add_argument("--node", default="v(out)")
    one.add_argument("--target", type=float, required=True)
    one.add_argument("--match", type=float, default=10e-3)
    one.add_argument("--band", type=float, default=2e-3, help="tail control band about its operating point, V")
    one.set_defaults(run=startup)

    one = commands.add_parser("noise")
    one.add_argument("--log", default="run.log")
    one.add_argument("--top", type=int, default=8)
    one.set_defaults(run=noise)

    one = commands.add_parser("offset")
    one.add_argument("--record", default="offset.dat")
    one.add_argument("--node", default="v(out)")
    one.add_argument("--start", type=float, required=True)
    one.add_argument("--stop", type=float, required=True)
    one.add_argument("--reference", type=float, required=True)
    one.set_defaults(run=offset)

    one = commands.add_parser("gm")
    one.add_argument("--record", default="gm.dat")
    one.add_argument("--points", type=int, required=True)
    one.set_defaults(run=gm)

    one = commands.add_parser("distortion")
    one.add_argument("--record", default="tone.dat")
    one.add_argument("--node", default="v(out)")
    one.add_argument("--frequency", type=float, required=True)
    one.add_argument("--start", type=float, required=True)
    one.add_argument("--periods", type=int, required=True)
    one.set_defaults(run=distortion)

    arguments = parser.parse_args(argv)
    try:
        figures = arguments.run(arguments)
    except measure.MeasureError as error:
        print(f"post {arguments.command}: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
