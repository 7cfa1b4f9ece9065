# ---------------------------------------------------------------------------
# model_bench.py  block runs for the model and its transistor check
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from r2r import measure, model, post

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches"
LEVELS = (0.15, 0.65, 1.15, 1.65)
STARTS = (0.15, 0.65, 1.15)
STEP = 0.5
EDGE = 1e-9
NOISE_LEVEL = 0.9
SOURCE_OHM = 1e3

# ngspice settings for every run: one thread, the kit's HSPICE syntax
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    """A block run failed or printed less than it must."""


# ---------------------------------------------------------------- runs

class Runner:
    """Writes each block deck into a folder of its own under the bench's
    folder, with the corner's header and netlist, and runs ngspice there."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.vdd = vdd
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    def run(self, name, deck, **parameters):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        body = (DECKS / deck).read_text().split("\n", 1)[1]
        body = re.sub(r"(?m)^\.include .*$", "", body)
        body = re.sub(r"(?m)^\.end\s*$", "", body)
        lines = [f"* {name}: {deck}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".include {ROOT / 'cells' / 'r2r_analog.spice'}",
                 body,
                 f".param vdd={self.vdd}"]
        lines += [f".param {key}={value:.10g}" for key, value in parameters.items()]
        lines.append(".end")
        (folder / "run.sp").write_text("\n".join(lines) + "\n")
        (folder / ".spiceinit").write_text(SPICEINIT)
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        text = (folder / "run.log").read_text()
        if done.returncode != 0 or re.search(r"(?mi)^\s*error", text):
            raise BenchError(f"{folder}/run.log: ngspice failed")
        return folder


def printed(folder, name):
    text = (Path(folder) / "run.log").read_text()
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"{folder}/run.log does not print {name}")
    return float(found[-1])


def record(folder, name, columns):
    try:
        return post.read_record(str(Path(folder) / name), columns)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def loop_gain(folder):
    try:
        return post.double_injection_record(str(Path(folder) / "vinj.dat"), str(Path(folder) / "iinj.dat"))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


# ---------------------------------------------------------------- parameters

OPERATING = ("v(vgate)", "v(out)", "v(xdut.vctl_n)", "v(xdut.vctl_p)", "v(xdut.dna)", "v(xdut.dnb)",
             "v(xdut.dpa)", "v(xdut.dpb)", "v(xdut.rna)", "v(xdut.rnb)", "v(xdut.rpa)",
             "v(xdut.rpb)", "v(xdut.va)", "v(xdut.vb)", "i(vinj)")


class RunningLoop(NamedTuple):
    """The amplifier at one level with the gm loop running."""
    point: dict
    loop: model.Loop
    low_frequency_gain: float
    input_tau: float


def running_loop(runner, level):
    folder = runner.run(f"loop_{level}", "model/loop.sp", vcm=level, input=1)
    point = {name: printed(folder, name) for name in OPERATING}
    frequency, gain = loop_gain(folder)
    fitted = model.fit_loop(frequency, gain)
    frequency, real, imaginary = record(folder, "input.dat", ["frequency", "hr", "hi"])
    input_tau = model.input_time_constant(frequency, real + 1j * imaginary, fitted.unity_hz)
    return RunningLoop(point, fitted, abs(gain[0]), input_tau)


def step_parameters(runner, loops, start, stop):
    """Held loop, its output offset, slew rate and gm loop recovery of one step."""
    begin = loops[start].point
    end = loops[stop].point
    tag = f"{start}_{stop}"

    folder = runner.run(f"held_{tag}", "model/loop.sp", vcm=stop, hold=1, vgate_hold=begin["v(vgate)"],
                         vctlp_hold=begin["v(xdut.vctl_p)"])
    held = model.fit_loop(*loop_gain(folder))
    # the output's offset while the tails carry their start currents, against
    # its offset with the gm loop settled, in the step's direction
    offset = math.copysign(1, stop - start) * (printed(folder, "v(out)") - end["v(out)"])

    # open-loop slope where out crosses the middle of the step
    folder = runner.run(f"slew_{tag}", "model/slew.sp", vstart=start, vstop=stop, vgate_hold=begin["v(vgate)"])
    time, out = record(folder, "slew.dat", ["time", "v(out)"])
    out = out * math.copysign(1, stop - start)
    middle = 0.5 * (start + stop) * math.copysign(1, stop - start)
    crossed = np.flatnonzero((time > 11e-9) & (out > middle))
    if len(crossed) == 0 or crossed[0] == 0:
        raise BenchError(f"{folder}: out never crosses the middle of the step")
    k = crossed[0]
    slew_rate = (out[k] - out[k - 1]) / (time[k] - time[k - 1])

    folder = runner.run(f"recover_{tag}", "model/recover.sp", vstart=start, vstop=stop)
    time, control_n, control_p = record(folder, "recover.dat", ["time", "v(xdut.vctl_n)", "v(xdut.vctl_p)"])
    recovery_time, share = model.recovery_share(
        time - 10e-9, [control_n, control_p],
        [begin["v(xdut.vctl_n)"], begin["v(xdut.vctl_p)"]],
        [end["v(xdut.vctl_n)"], end["v(xdut.vctl_p)"]])
    return held, offset, slew_rate, recovery_time, share


def modelled_step(runner, loops, first, second):
    """The model's output over the step from first to second, and its slew
    rate. The source's edge is that of the transistors' step deck, and the
    input's time constant that at the start level."""
    held, offset, slew_rate, recovery_time, share = step_parameters(runner, loops, first, second)
    time, out = model.step_response(held, loops[second].loop, STEP, slew_rate, recovery_time, share, offset=offset,
                                    edge=EDGE, input_tau=loops[first].input_tau)
    return time, out, slew_rate


def transistor_settling(runner, start):
    folder = runner.run(f"step_{start}", "model/step.sp", vstart=start)
    time, out = record(folder, "step.dat", ["time", "v(out)"])
    rising, _ = measure.settling_time(time, out, 20e-9, 1220e-9)
    falling, _ = measure.settling_time(time, out, 1220e-9, 2420e-9)
    return rising, falling


# ---------------------------------------------------------------- figures

def millivolts(level):
    """A level in a figure's name, where a dot would end the name."""
    return f"{round(level * 1000)}mv"


def settling(runner, loops, figures):
    worst = 0.0
    for start in STARTS:
        stop = start + STEP
        modelled = []
        for first, second in ((start, stop), (stop, start)):
            time, out, slew_rate = modelled_step(runner, loops, first, second)
            modelled.append(model.settling_time(time, out, STEP))
            figures[f"slew_v_per_us_{millivolts(first)}_{millivolts(second)}"] = slew_rate / 1e6
        transistors = transistor_settling(runner, start)
        for direction, model_s, tran_s in zip(("rise", "fall"), modelled, transistors):
            figures[f"settle_model_ns_{millivolts(start)}_{direction}"] = model_s * 1e9
            figures[f"settle_tran_ns_{millivolts(start)}_{direction}"] = tran_s * 1e9

        # the settling bench's figure: the slower of the two steps
        model_s, tran_s = max(modelled), max(transistors)
        error = 100 * abs(model_s - tran_s) / tran_s
        figures[f"settle_err_pct_{millivolts(start)}"] = error
        worst = max(worst, error)
    figures["settle_err_pct"] = worst


def open_loop(runner, loops, setting, level, ratio):
    """Open-loop gain A0 = L(0) / beta and the DC current through the switch,
    with out at level."""
    if setting == 1:
        return loops[level].low_frequency_gain, loops[level].point["i(vinj)"]
    folder = runner.run(f"loop_gain{setting}_{level}", "model/loop.sp", vcm=level / setting, gain=setting)
    return abs(loop_gain(folder)[1][0]) / ratio, printed(folder, "i(vinj)")


def tap_ratio(folder, setting):
    """Feedback ratio beta, the mean of the tap at both output levels."""
    return 0.5 * (printed(folder, f"tap_low_{setting}") + printed(folder, f"tap_high_{setting}"))


def gain(runner, loops, figures):
    folder = runner.run("gain", "model/gain.sp", vlow=0.65, vhigh=1.15)
    for setting in (1, 2, 4):
        low = printed(folder, f"out_low_{setting}"), printed(folder, f"in_low_{setting}")
        high = printed(folder, f"out_high_{setting}"), printed(folder, f"in_high_{setting}")
        transistors = 100 * ((high[0] - low[0]) / (high[1] - low[1]) / setting - 1)

        ratio = tap_ratio(folder, setting)
        switch_ohm = (printed(folder, f"pushed_{setting}") - printed(folder, f"across_{setting}")) / 1e-6
        a0_low, gate_low = open_loop(runner, loops, setting, 0.65, ratio)
        a0_high, gate_high = open_loop(runner, loops, setting, 1.15, ratio)
        modelled = (model.gain_error_pct(ratio, (low[0], a0_low), (high[0], a0_high),
                                         switch_ohm, gate_low, gate_high)
                    + model.string_error_pct(ratio, setting))
        figures[f"gain_err_model_pct_{setting}"] = modelled
        figures[f"gain_err_tran_pct_{setting}"] = transistors
        figures[f"switch_ohm_{setting}"] = switch_ohm


def noise(runner, loops, temperature_c, figures):
    """Needs the gain-1 switch resistance that gain() has put in figures."""
    point = loops[NOISE_LEVEL].point
    levels = {name: point[f"v(xdut.{name})"] for name in
              ("dna", "dnb", "dpa", "dpb", "rna", "rnb", "rpa", "rpb", "va", "vb", "vctl_n", "vctl_p")}
    folder = runner.run("stages", "model/stages.sp", vcm=NOISE_LEVEL, **levels)
    stage_gm = printed(folder, "gm_stage")
    stage_density = printed(folder, "stage_nv") * 1e-9
    fold_current = printed(folder, "sum_current")
    modelled = model.input_noise(temperature_c + 273.15, SOURCE_OHM, figures["switch_ohm_1"],
                                 stage_density, fold_current, stage_gm)
    folder = runner.run("noise", "noise.sp", vcm=NOISE_LEVEL)
    figures["noise_model_nv"] = modelled * 1e9
    figures["noise_tran_nv"] = printed(folder, "en_nv")
    figures["noise_stage_nv"] = stage_density * 1e9
    figures["noise_fold_nv"] = fold_current / stage_gm * 1e9
    figures["stage_gm_us"] = stage_gm * 1e6


# ---------------------------------------------------------------- long records

RECORD_STARTS = tuple(round(0.15 + 0.1 * k, 2) for k in range(11))
RECORD_OUTPUTS = tuple(round(0.15 + 0.1 * k, 2) for k in range(16))
FUNCTION_LIMIT_MV = 10
SETTLING_LIMIT_NS = 400


def records(runner, table):
    """Model settling from every start level and the model's settled output
    error over the whole range at each gain, written as CSV rows. A record
    that the block runs cannot give is written as failed, with its reason."""
    rows = ["record,gain,level_v,model_value,unit,limit,verdict"]
    levels = sorted(set(RECORD_STARTS) | {round(start + STEP, 2) for start in RECORD_STARTS})
    loops = {level: running_loop(runner, level) for level in levels}

    for start in RECORD_STARTS:
        stop = round(start + STEP, 2)
        for first, second in ((start, stop), (stop, start)):
            name = f"settling {first} to {second}"
            try:
                time, out, _ = modelled_step(runner, loops, first, second)
                taken = model.settling_time(time, out, STEP) * 1e9
            except (BenchError, ValueError) as error:
                rows.append(f"{name},1,{start},,ns,{SETTLING_LIMIT_NS},failed: {str(error).replace(',', ';')}")
                continue
            verdict = "met" if taken <= SETTLING_LIMIT_NS else "missed"
            rows.append(f"{name},1,{start},{taken:.1f},ns,{SETTLING_LIMIT_NS},{verdict}")

    # settled output error against gain x input, V ((1 - 1 / (A0 beta)) /
    # (gain beta) - 1), with A0 from the loop gain at this gain and output
    # level and beta from the tap
    folder = runner.run("gain", "model/gain.sp", vlow=0.65, vhigh=1.15)
    for setting in (1, 2, 4):
        ratio = tap_ratio(folder, setting)
        for output in RECORD_OUTPUTS:
            try:
                open_loop_gain, _ = open_loop(runner, loops, setting, output, ratio)
            except (BenchError, ValueError) as error:
                rows.append(f"output error,{setting},{output},,mV,{FUNCTION_LIMIT_MV},"
                            f"failed: {str(error).replace(',', ';')}")
                continue
            error_mv = 1e3 * output * ((1 - 1 / (open_loop_gain * ratio)) / (setting * ratio) - 1)
            verdict = "met" if abs(error_mv) <= FUNCTION_LIMIT_MV else "missed"
            rows.append(f"output error,{setting},{output},{error_mv:.4f},mV,{FUNCTION_LIMIT_MV},{verdict}")
    Path(table).write_text("\n".join(rows) + "\n")


# ---------------------------------------------------------------- main

def corner_value(name, header, pattern):
    """A corner figure from signoff's environment, else from the header."""
    value = os.environ.get(name)
    if value:
        return float(value)
    if header and Path(header).is_file():
        found = re.findall(pattern, Path(header).read_text(), re.MULTILINE)
        if found:
            return float(found[-1])
    raise BenchError(f"{name} is not set and the header does not give it")


def report(table, document, run):
    """The long records as a document section, from their CSV."""
    lines = Path(table).read_text().splitlines()
    if not lines or lines[0] != "record,gain,level_v,model_value,unit,limit,verdict":
        raise BenchError(f"{table} is not a table of long records")
    rows = [line.split(",") for line in lines[1:]]
    if not rows or any(len(row) != 7 for row in rows):
        raise BenchError(f"{table} has a row that is not seven fields")
    missed = [row for row in rows if row[6] != "met"]
    text = [".. Generated by make model-records (r2r/model_bench.py --report); do not edit.",
            "",
            "Long records of the model",
            "=========================",
            "",
            f"These records come from the model, with its parameters from the block runs of {run}.",
            "Settling is to 1 mV of a 0.5 V step at gain 1 against the settling limit. The output error",
            "is the model's settled error against gain times input (open-loop gain and string ratio,",
            "without offset) against the whole-circuit limit. Its open-loop gain is the loop gain at",
            "1 Hz with the gm loop held at AC, so the gm loop's own correction at DC is not in it, and",
            "where the model bench runs both, the model's gain error is 1.3 to 2.6 times the transistors'.",
            "Gains 2 and 4 are specified up to 1.5 V of output, so their rows above 1.5 V lie outside it.",
            f"{len(rows)} records, {len(missed)} missed or failed.",
            "",
            ".. csv-table::",
            "   :header: Record, Gain, Level (V), Model, Unit, Limit, Verdict",
            ""]
    text += ["   " + ", ".join(row) for row in rows]
    Path(document).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_bench")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--records", metavar="CSV", help="write the long records instead of the figures")
    parser.add_argument("--report", nargs=3, metavar=("CSV", "RST", "RUN"), help="write the records' document")
    arguments = parser.parse_args(argv)

    try:
        if arguments.report:
            report(*arguments.report)
            return 0
        vdd = arguments.vdd if arguments.vdd is not None else \
            corner_value("SIGNOFF_VDD", arguments.header, r"^\.param vdd\s*=\s*(\S+)")
        temperature = arguments.temp if arguments.temp is not None else \
            corner_value("SIGNOFF_TEMP", arguments.header, r"^\.temp\s+(\S+)")
        for name in ("folder", "header", "netlist"):
            if not getattr(arguments, name):
                raise BenchError(f"no {name} given")
        runner = Runner(arguments.folder, arguments.header, arguments.netlist, vdd)
        if arguments.records:
            records(runner, arguments.records)
            return 0
        figures = {}
        loops = {level: running_loop(runner, level) for level in LEVELS + (NOISE_LEVEL,)}
        gain(runner, loops, figures)
        noise(runner, loops, temperature, figures)
        settling(runner, loops, figures)
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
