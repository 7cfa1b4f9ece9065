# ---------------------------------------------------------------------------
# datasheet.py  datasheet curves and tables from sign-off runs
# ---------------------------------------------------------------------------

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from r2r import measure, post

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_1v71")
COMMON_MODES = ("0.15", "0.9", "1.65")
# area of the 130 nm design of Design of a Rail-to-Rail Folded Cascode
# Amplifier with Transconductance Feedback Circuit, section III, Table II
REFERENCE_UM2 = 23100

DRAWN = ("r2r_input", "r2r_classab", "r2r_gmloop", "r2r_bias", "r2r_fbnet")
LAYOUT_PICTURES = tuple(f"{cell}_layout.png" for cell in DRAWN)

# the middle point of each sweep gives the typical figure
MIDDLE = {"vcm": "0.9", "vstart": "0.65"}

# figures that a bench prints beside the one its row judges
PRINTED = [
    ("psrr", "psrr_1m_db", "supply rejection at 1 MHz and gain 1, input referred", "dB"),
]

# what the model bench will give, until its records exist
MODEL_PLACES = [
    "gain error at gain 1",
    "gain error at gain 2",
    "gain error at gain 4",
    "settling of a 0.5 V step at gain 1",
]

UNIT_SUFFIXES = {"pct": "%", "mv": "mV", "ns": "ns", "us": "us", "nv": "nV/rtHz", "db": "dB", "mhz": "MHz", "deg": "deg"}

Error = measure.MeasureError


def check(condition, message):
    if not condition:
        raise Error(message)


def agree(record, row, what, relative=2e-3):
    """A figure recomputed from a record must equal the run's own."""
    check(abs(record - row) <= relative * max(abs(row), 1e-12),
          f"{what}: the record gives {record:.6g}, values.csv {row:.6g}, so they are not from one run")


def read_columns(path, columns):
    return post.read_record(str(path), columns)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Row:
    def __init__(self, name, where, value, unit, netlist, run):
        self.name = name
        self.where = where
        self.value = value
        self.unit = unit
        self.netlist = netlist
        self.run = run
        self.corner = where.split()[0] if where else ""
        self.params = dict(re.findall(r"(\w+)=([-\w.]+)", where))
        sample = re.search(r"\bsample (\d+)", where)
        self.sample = int(sample.group(1)) if sample else None


def read_values(path, run):
    try:
        text = path.read_text()
    except OSError as error:
        raise Error(f"no record {path}: {error.strerror}") from None
    lines = text.splitlines()
    check(lines and lines[0].strip() == "row,where,value,unit,netlist", f"{path} does not start with the values.csv header")
    rows = []
    for line_number, fields in enumerate(csv.reader(lines[1:]), 2):
        if not fields:
            continue
        check(len(fields) == 5, f"{path} line {line_number} has {len(fields)} fields, not 5")
        name, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise Error(f"{path} line {line_number}: {value!r} is not a number") from None
        check(np.isfinite(number_value), f"{path} line {line_number}: {value!r} is not finite")
        rows.append(Row(name, where, number_value, unit, netlist, run))
    return rows


class Run:
    """One or more run folders. A later folder's rows and run cases replace
    an earlier one's, so `signoff sim` folders can stand beside a whole run."""

    def __init__(self, folders):
        check(folders, "no run folder given")
        self.folders = []
        for folder in folders:
            folder = Path(folder)
            check((folder / "spec" / "values.csv").is_file(), f"{folder} holds no run (no spec/values.csv)")
            self.folders.append(folder)
        self.used = set()

        merged = {}
        for index, folder in enumerate(self.folders):
            for row in read_values(folder / "spec" / "values.csv", index):
                merged[(row.name, row.where)] = row
        self.rows = list(merged.values())

    def case(self, bench, case):
        """The folder of one run of a bench, from the last run folder holding it."""
        for index in reversed(range(len(self.folders))):
            path = self.folders[index] / "spec" / bench / case
            if path.is_dir():
                self.used.add(index)
                return path, index
        raise Error(f"no run {bench}/{case} in {', '.join(str(folder) for folder in self.folders)}")

    def cases(self, bench, pattern):
        found = {}
        for index, folder in enumerate(self.folders):
            for path in sorted((folder / "spec" / bench).glob(pattern)):
                if path.is_dir():
                    found[path.name] = (path, index)
        for _, index in found.values():
            self.used.add(index)
        return found

    def row(self, name, **where):
        """The one value of a row at a corner and parameters."""
        hits = [row for row in self.rows if row.name == name and row.corner == where["corner"]
                and all(row.params.get(key) == value for key, value in where.items() if key != "corner")
                and row.sample is None]
        check(len(hits) == 1, f"values.csv has {len(hits)} values of {name} at {where}, not one")
        self.used.add(hits[0].run)
        return hits[0]

    def netlists(self, index):
        """Blocks simulated extracted and from schematic in one run folder."""
        folder = self.folders[index] / "netlists"
        names = sorted(path.name for path in folder.glob("*.spice"))
        check(names, f"{folder} lists no netlist, so the source of its figures is unknown")
        schematic = [name.split(".")[0] for name in names if name.endswith(".schematic.spice")]
        extracted = [name.split(".")[0] for name in names if not name.endswith(".schematic.spice")]

        # the routed r2r_ctrl's kit cells, which only the function bench runs
        cells = [name for name in schematic if name.startswith("sky130_fd_sc_hd__")]
        if cells:
            schematic = [name for name in schematic if name not in cells]
            schematic.append("the kit's standard cells of the routed r2r_ctrl (function bench only)")
        return extracted, schematic

    def label(self, index):
        """schematic or extracted, short and in full."""
        extracted, schematic = self.netlists(index)
        if not schematic:
            return "extracted", "extracted"
        if not extracted:
            return "schematic", "schematic"
        return ("schematic, core extracted",
                f"schematic as signoff labels it, with {words(extracted)} extracted and {words(schematic)} schematic")

    def describe(self, index):
        folder = self.folders[index]
        report = folder / "report.json"
        if report.is_file():
            try:
                data = json.loads(report.read_text())
                text = (f"``signoff run`` of {data['name']} in {shown(folder)} "
                        f"(signoff {data['version']}, verdict {data['verdict']})")
                inputs = data["inputs"]
            except (ValueError, KeyError) as error:
                raise Error(f"{report} is not a signoff report: {error}") from None
            return f"{text}, {compare_sources(inputs)}"
        benches = sorted(path.name for path in (folder / "spec").iterdir() if path.is_dir())
        corners = sorted({row.corner for row in read_values(folder / "spec" / "values.csv", index)})
        return (f"``signoff sim`` of {', '.join(benches)} at {', '.join(corners) or 'its default corner'} "
                f"in {shown(folder)}, whose sources are not recorded")


def shown(path):
    """A path as the documents give it, from the project's root where it can."""
    path = Path(path).absolute()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def compare_sources(inputs):
    differ = []
    for name, digest in sorted(inputs.items()):
        path = (ROOT / name).resolve()
        if not path.is_file() or not path.is_relative_to(ROOT) or "build" in path.relative_to(ROOT).parts:
            continue
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            differ.append(str(path.relative_to(ROOT)))
    commit = git_commit()
    if differ:
        verb = "differs" if len(differ) == 1 else "differ"
        return f"{len(differ)} of its input files {verb} from checkout {commit} ({', '.join(differ)})"
    return f"its input files equal those of checkout {commit}"


def git_commit():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "(commit unknown)"
    return result.stdout.strip()


def printed_figures(path):
    """name = number lines of a run's logs."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        file = path / log
        if file.is_file():
            for name, value in re.findall(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", file.read_text()):
                try:
                    figures[name] = float(value)
                except ValueError:
                    pass
    return figures


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def config_files(path):
    """A configuration and its includes, the included first."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Error(f"cannot read configuration {path}: {error}") from None
    include = data.get("include", [])
    files = []
    for name in [include] if isinstance(include, str) else include:
        files += config_files(ROOT / name)
    return files + [(Path(path), data)]


def read_config(path):
    """Rows and corners of a configuration, rows by name."""
    rows, corners = {}, []
    for file, data in config_files(path):
        for spec in data.get("spec", []):
            check("name" in spec and "figure" in spec, f"{file} has a row without name or figure")
            rows[spec["name"]] = spec
        corners += data.get("corner", [])
    check(rows, f"{path} names no row")
    check([corner.get("name") for corner in corners] == list(CORNERS),
          f"{path} has the corners {[corner.get('name') for corner in corners]}, not {list(CORNERS)}")
    return rows, corners


# ---------------------------------------------------------------------------
# Curves: reading
# ---------------------------------------------------------------------------

class Curve:
    def __init__(self, name, title, corners, caption, runs, label, draw, data):
        self.name = name
        self.title = title
        self.corners = corners
        self.caption = caption
        self.runs = sorted(runs)
        self.label = label
        self.draw = draw
        self.data = data


def curve_label(run, indices):
    short = {run.label(index)[0] for index in indices}
    check(len(short) == 1, f"one curve mixes runs of different sources: {', '.join(sorted(short))}")
    return short.pop()


def read_gm(run):
    series = {}
    runs = set()
    for corner in CORNERS:
        path, index = run.case("gm_sweep", corner)
        runs.add(index)
        cm, gm = read_columns(path / "gm.dat", ["cm", "gm"])
        check(len(cm) >= 3 and np.all(np.diff(cm) > 0), f"{path / 'gm.dat'}: the common mode does not rise")
        agree(measure.variation_pct(gm, len(gm)), run.row("gm_variation", corner=corner).value,
              f"gm variation at {corner}")
        series[corner] = (cm, gm)
    return Curve("r2r_gm", "Input gm over common mode", ", ".join(CORNERS),
                 "Total input gm over the common mode at four corners.",
                 runs, curve_label(run, runs), draw_gm, series)


def read_loop(run, corner="tt"):
    series = {}
    runs = set()
    for vcm in COMMON_MODES:
        path, index = run.case("openloop", f"{corner}_vcm_{vcm}")
        runs.add(index)
        frequency, loop = post.double_injection_record(str(path / "vinj.dat"), str(path / "iinj.dat"))
        ugb, margin = measure.loop_margin(frequency, loop)
        agree(ugb / 1e6, run.row("unity_gain_bandwidth", corner=corner, vcm=vcm).value, f"unity-gain frequency at {vcm} V")
        agree(margin, run.row("phase_margin", corner=corner, vcm=vcm).value, f"phase margin at {vcm} V")
        series[vcm] = (frequency, loop)
    return Curve("r2r_loop_gain", "Loop gain at gain 1", corner,
                 f"Loop gain at gain 1 by double injection at vinn, gm loop held at AC ground, at {corner}.",
                 runs, curve_label(run, runs), draw_loop, series)


def read_settle(run, vstart="0.65"):
    series = {}
    runs = set()
    steps = ((0.3e-6, 1.5e-6), (1.5e-6, 2.7e-6))
    for corner in CORNERS:
        path, index = run.case("settle", f"{corner}_vstart_{vstart}")
        runs.add(index)
        time, out = read_columns(path / "settle.dat", ["time", "v(out)"])
        worst = max(measure.settling_time(time, out, start, stop)[0] for start, stop in steps)
        agree(worst * 1e9, run.row("settling", corner=corner, vstart=vstart).value, f"settling at {corner}")
        series[corner] = (time, out)
    return Curve("r2r_step", f"0.5 V step at gain 1 from {vstart} V", ", ".join(CORNERS),
                 f"Output for a 0.5 V input step from {vstart} V and back at gain 1, 10 pF load, at four corners.",
                 runs, curve_label(run, runs), draw_settle, {"steps": steps, "series": series})


def read_noise(run, corner="tt"):
    series = {}
    runs = set()
    for vcm in COMMON_MODES:
        path, index = run.case("noise", f"{corner}_vcm_{vcm}")
        runs.add(index)
        frequency, density = read_columns(path / "noise.dat", ["frequency", "density"])
        check(np.all(np.diff(frequency) > 0) and frequency[0] <= 1e6 <= frequency[-1],
              f"{path / 'noise.dat'} does not rise through 1 MHz")
        check(np.all(density > 0), f"{path / 'noise.dat'} holds a density that is not positive")
        at_1m = 10 ** np.interp(6.0, np.log10(frequency), np.log10(density))
        agree(at_1m * 1e9, run.row("input_noise", corner=corner, vcm=vcm).value, f"noise at 1 MHz and {vcm} V")
        series[vcm] = (frequency, density)
    return Curve("r2r_noise", "Input noise density", corner,
                 f"Input-referred noise density at gain 1 from .noise, 1 kOhm source included, at {corner}.",
                 runs, curve_label(run, runs), draw_noise, series)


def read_psrr(run, corner="tt"):
    series = {}
    runs = set()
    for vcm in COMMON_MODES:
        path, index = run.case("psrr", f"{corner}_vcm_{vcm}")
        runs.add(index)
        frequency, (out,) = post.complex_columns(str(path / "psrr.dat"), ["out"])
        check(np.all(np.diff(frequency) > 0) and frequency[0] <= 1e4 <= frequency[-1],
              f"{path / 'psrr.dat'} does not rise through 10 kHz")
        check(np.all(np.abs(out) > 0), f"{path / 'psrr.dat'} holds a zero gain")
        rejection = -20 * np.log10(np.abs(out))
        agree(np.interp(4.0, np.log10(frequency), rejection),
              run.row("supply_rejection", corner=corner, vcm=vcm).value, f"supply rejection at {vcm} V")
        series[vcm] = (frequency, rejection)
    return Curve("r2r_psrr", "Supply rejection at gain 1", corner,
                 f"Rejection of a signal on vdd, referred to the input, at gain 1 and {corner}.",
                 runs, curve_label(run, runs), draw_psrr, series)


def read_offset(run, samples, corner="tt"):
    series = {}
    runs = set()
    for vcm in COMMON_MODES:
        found = run.cases("offset", f"{corner}_vcm_{vcm}_sample_*")
        check(len(found) == samples, f"offset at {corner} and {vcm} V has {len(found)} samples, not {samples}")
        values = []
        for number in range(1, samples + 1):
            check(f"{corner}_vcm_{vcm}_sample_{number}" in found, f"offset sample {number} at {vcm} V is missing")
            path, index = found[f"{corner}_vcm_{vcm}_sample_{number}"]
            runs.add(index)
            time, out = read_columns(path / "offset.dat", ["time", "v(out)"])
            values.append((measure.final_value(time, out, 0.0, 1e-6) - float(vcm)) * 1e3)
        values = np.array(values)
        sigma = [row for row in run.rows if row.name == "offset_sigma" and row.corner == corner
                 and row.params.get("vcm") == vcm]
        check(len(sigma) == 1, f"values.csv has {len(sigma)} offset sigmas at {corner} and {vcm} V, not one")
        agree(values.std(ddof=1), sigma[0].value, f"offset sigma at {vcm} V")
        series[vcm] = values
    return Curve("r2r_offset", f"Offset over {samples} mismatch samples", corner,
                 f"Untrimmed input offset of each of {samples} mismatch samples at gain 1 and {corner}.",
                 runs, curve_label(run, runs), draw_offset, series)


def read_startup(run):
    series = {}
    runs = set()
    for corner in CORNERS:
        path, index = run.case("startup", corner)
        runs.add(index)
        time, out, control = read_columns(path / "startup.dat", ["time", "v(out)", "vctln"])
        check(len(time) >= 5 and np.all(np.diff(time) >= 0), f"{path / 'startup.dat'}: time does not run forwards")
        check(time[-1] >= 6e-6, f"{path / 'startup.dat'} ends before 6 us")
        run.row("startup_time", corner=corner)
        series[corner] = (time, out, control)
    return Curve("r2r_startup", "Start-up after a 1 us supply ramp", ", ".join(CORNERS),
                 "Output and n tail control with inp at 0.9 V while the supply ramps up in 1 us, at four corners.",
                 runs, curve_label(run, runs), draw_startup, series)


# ---------------------------------------------------------------------------
# Curves: drawing
# ---------------------------------------------------------------------------

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red", "ff_hot_1v71": "tab:brown",
           "0.15": "tab:purple", "0.9": "tab:blue", "1.65": "tab:orange"}


def new_figure(rows=1, height=3.4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.2})
    return plt.subplots(rows, 1, figsize=(6.0, height), dpi=100, squeeze=False)


def finish(fig, axes, curve, path):
    import matplotlib.pyplot as plt
    axes[0][0].set_title(f"{curve.title}\n{curve.label}, {curve.corners}")
    for row in axes:
        for axis in row:
            axis.grid(True, which="both", linewidth=0.3)
            if axis.get_legend_handles_labels()[0]:
                axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def draw_gm(curve, path):
    fig, axes = new_figure()
    for corner, (cm, gm) in curve.data.items():
        axes[0][0].plot(cm, gm * 1e6, color=COLOURS[corner], label=corner)
    axes[0][0].set_xlabel("input common mode (V)")
    axes[0][0].set_ylabel("gm (uS)")
    finish(fig, axes, curve, path)


def draw_loop(curve, path):
    fig, axes = new_figure(2, 4.4)
    for vcm, (frequency, loop) in curve.data.items():
        axes[0][0].semilogx(frequency, 20 * np.log10(np.abs(loop)), color=COLOURS[vcm], label=f"vcm {vcm} V")
        axes[1][0].semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))), color=COLOURS[vcm])
    axes[0][0].set_ylabel("gain (dB)")
    axes[1][0].set_ylabel("phase (deg)")
    axes[1][0].set_xlabel("frequency (Hz)")
    finish(fig, axes, curve, path)


def draw_settle(curve, path):
    fig, axes = new_figure(2, 4.4)
    for axis, (start, stop), edge in zip((axes[0][0], axes[1][0]), curve.data["steps"], ("rising", "falling")):
        for corner, (time, out) in curve.data["series"].items():
            inside = (time >= start - 20e-9) & (time <= start + 250e-9)
            axis.plot((time[inside] - start) * 1e9, out[inside], color=COLOURS[corner], label=corner)
        axis.set_ylabel(f"out, {edge} (V)")
    axes[1][0].set_xlabel("time after the input step (ns)")
    finish(fig, axes, curve, path)


def draw_noise(curve, path):
    fig, axes = new_figure()
    for vcm, (frequency, density) in curve.data.items():
        axes[0][0].loglog(frequency, density * 1e9, color=COLOURS[vcm], label=f"vcm {vcm} V")
    axes[0][0].set_xlabel("frequency (Hz)")
    axes[0][0].set_ylabel("noise density (nV/rtHz)")
    finish(fig, axes, curve, path)


def draw_psrr(curve, path):
    fig, axes = new_figure()
    for vcm, (frequency, rejection) in curve.data.items():
        axes[0][0].semilogx(frequency, rejection, color=COLOURS[vcm], label=f"vcm {vcm} V")
    axes[0][0].set_xlabel("frequency (Hz)")
    axes[0][0].set_ylabel("supply rejection (dB)")
    finish(fig, axes, curve, path)


def draw_offset(curve, path):
    fig, axes = new_figure()
    for vcm, values in curve.data.items():
        numbers = np.arange(1, len(values) + 1)
        axes[0][0].plot(numbers, values, "o", markersize=3, color=COLOURS[vcm],
                        label=f"vcm {vcm} V, sigma {values.std(ddof=1):.2f} mV")
    axes[0][0].set_xlabel("mismatch sample")
    axes[0][0].set_ylabel("offset (mV)")
    finish(fig, axes, curve, path)


def draw_startup(curve, path):
    fig, axes = new_figure(2, 4.4)
    for corner, (time, out, control) in curve.data.items():
        inside = time <= 6e-6
        axes[0][0].plot(time[inside] * 1e6, out[inside], color=COLOURS[corner], label=corner)
        axes[1][0].plot(time[inside] * 1e6, control[inside], color=COLOURS[corner])
    axes[0][0].set_ylabel("out (V)")
    axes[1][0].set_ylabel("vctl_n (V)")
    axes[1][0].set_xlabel("time from the start of the supply ramp (us)")
    finish(fig, axes, curve, path)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def number(value):
    if value is None:
        return ""
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:#.3g}".rstrip(".")


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts)
    return f"{text} (stretch)" if spec.get("stretch") else text


def conditions_text(spec, rows, split):
    if rows:
        corners = [corner for corner in CORNERS if any(row.corner == corner for row in rows)]
    else:
        corners = spec.get("corners", list(CORNERS))
    parts = []
    for key, values in spec.get("at", {}).items():
        if key == split:
            continue
        values = values if isinstance(values, list) else [values]
        unit = " V" if key in ("vcm", "vstart") else ""
        parts.append(f"{key} {values[0]:g} to {values[-1]:g}{unit}" if len(values) > 1 else f"{key} {values[0]:g}{unit}")
    if split and rows:
        parts.append(f"{split} {rows[0].params[split]}")
    if "samples" in spec:
        parts.append(f"{spec['samples']} mismatch samples")
    parts.append(", ".join(corners))
    return ", ".join(parts)


def source_text(rows):
    labels = sorted({row.netlist for row in rows})
    names = {"layout": "extracted", "schematic": "schematic"}
    return ", ".join(names.get(label, label) for label in labels)


def typical(spec, rows):
    if "samples" in spec and "statistic" not in spec:
        return None
    at_tt = [row for row in rows if row.corner == "tt"
             and all(row.params.get(key) == value for key, value in MIDDLE.items() if key in row.params)]
    return at_tt[0].value if len(at_tt) == 1 else None


def parameter(spec):
    about = spec.get("about", spec["name"])
    return about[0].upper() + about[1:]


def covered(config, name):
    """A row at fewer corners than another on the same figure and conditions."""
    spec = config[name]
    if "corners" not in spec or "samples" in spec:
        return None
    for other, wider in config.items():
        if (other != name and wider["figure"] == spec["figure"] and wider.get("at") == spec.get("at")
                and "samples" not in wider and set(spec["corners"]) < set(wider.get("corners", CORNERS))):
            return other
    return None


def table_lines(config, run, names, extra=()):
    """Rows in the order given, then the extra lines, then stretch rows. A
    row that another covers at more corners gives its limit to that row's line."""
    limits = {}
    shown_names = []
    for name in names:
        wider = covered(config, name)
        if wider in names:
            own, theirs = limit_text(config[name]), limits.get(wider, limit_text(config[wider]))
            if own != limit_text(config[wider]):
                limits[wider] = f"{theirs}; {own} at {', '.join(config[name]['corners'])}"
            continue
        shown_names.append(name)
    shown_names.sort(key=lambda name: bool(config[name].get("stretch")))

    lines = []
    for name in shown_names:
        if extra and config[name].get("stretch"):
            lines += extra
            extra = ()
        spec = config[name]
        rows = [row for row in run.rows if row.name == name]
        if not rows:
            lines.append([parameter(spec), conditions_text(spec, [], None), "", "", "", spec.get("unit", ""),
                          limit_text(spec), "not yet run", ""])
            continue
        split = next((key for key in spec.get("at", {}) if key not in MIDDLE), None)
        groups = {}
        for row in rows:
            groups.setdefault(row.params.get(split), []).append(row)
        for _, group in sorted(groups.items(), key=lambda item: float(item[0]) if item[0] else 0):
            values = [row.value for row in group]
            runs = sorted({row.run + 1 for row in group})
            for row in group:
                run.used.add(row.run)
            lines.append([parameter(spec), conditions_text(spec, group, split),
                          number(min(values)), number(typical(spec, group)), number(max(values)),
                          spec.get("unit", group[0].unit), limits.get(name, limit_text(spec)), source_text(group),
                          ", ".join(str(index) for index in runs)])
    return lines + list(extra)


def printed_lines(run):
    lines = []
    for bench, figure_name, about, unit in PRINTED:
        found = run.cases(bench, "*")
        check(found, f"no run of {bench} holds {figure_name}")
        values, typical_value, runs = [], None, set()
        for case, (path, index) in found.items():
            figures = printed_figures(path)
            check(figure_name in figures, f"{path} prints no {figure_name}")
            values.append(figures[figure_name])
            runs.add(index)
            if case == f"tt_vcm_{MIDDLE['vcm']}":
                typical_value = figures[figure_name]
        corners = [corner for corner in CORNERS if any(case.startswith(corner + "_") for case in found)]
        label = run.label(min(runs))[0]
        lines.append([about[0].upper() + about[1:], f"vcm {COMMON_MODES[0]} to {COMMON_MODES[-1]} V, {', '.join(corners)}",
                      number(min(values)), number(typical_value), number(max(values)), unit, "",
                      "schematic" if label.startswith("schematic") else label,
                      ", ".join(str(index + 1) for index in sorted(runs))])
    return lines


def model_lines(config, run):
    names = [name for name, spec in config.items() if spec["figure"].startswith("model.")]
    lines = table_lines(config, run, names)
    found = run.cases("model", "*")
    if not found:
        for place in MODEL_PLACES:
            lines.append([place[0].upper() + place[1:], ", ".join(CORNERS), "", "", "", "", "", "not yet run", ""])
        return lines
    figures = {}
    for case, (path, index) in found.items():
        for name, value in printed_figures(path).items():
            figures.setdefault(name, []).append((case, value, index))
    check(figures, "the model bench's runs print no figure")
    label = run.label(min(index for _, (_, index) in found.items()))[0]
    source = "schematic" if label.startswith("schematic") else label

    def named(name):
        check(name in figures, f"the model bench prints no {name}")
        return figures[name]

    def line(about, conditions, entries, unit, kind):
        values = [value for _, value, _ in entries]
        tt = [value for case, value, _ in entries if case == "tt"]
        return [about, conditions, number(min(values)), number(tt[0] if tt else None), number(max(values)),
                unit, "", kind, ", ".join(str(index + 1) for index in sorted({index for _, _, index in entries}))]

    def slower(prefix, level):
        """The slower of the rising and falling step, as the settling row takes it."""
        return [(case, max(rise, fall), index) for (case, rise, index), (_, fall, _)
                in zip(named(f"{prefix}_{level}_rise"), named(f"{prefix}_{level}_fall"))]

    corners = ", ".join(CORNERS)
    for setting in (1, 2, 4):
        for kind, name in (("model", f"gain_err_model_pct_{setting}"), (source, f"gain_err_tran_pct_{setting}")):
            lines.append(line(f"Gain error at gain {setting}", f"out 0.65 to 1.15 V, {corners}", named(name), "%", kind))
    for kind, name in (("model", "noise_model_nv"), (source, "noise_tran_nv")):
        lines.append(line("Input noise at 1 MHz", f"vcm 0.9 V, {corners}", named(name), "nV/rtHz", kind))
    for level, volts in (("150mv", "0.15"), ("650mv", "0.65"), ("1150mv", "1.15")):
        for kind, prefix in (("model", "settle_model_ns"), (source, "settle_tran_ns")):
            lines.append(line("Settling to 1 mV, 0.5 V step", f"from {volts} V, slower direction, {corners}",
                              slower(prefix, level), "ns", kind))
    return lines


def list_table(lines, header, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for line in [header] + lines:
        # a cell of punctuation alone (%) would read as a section rule
        line = [f"\\{cell}" if cell and not any(character.isalnum() for character in cell) else cell
                for cell in line]
        for position, cell in enumerate(line):
            out.append(f"   {'*' if position == 0 else ' '} - {cell}" if cell != "" else f"   {'*' if position == 0 else ' '} -")
    return "\n".join(out) + "\n"


HEADER = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"]
WIDTHS = [30, 22, 7, 7, 7, 8, 12, 10, 5]


def run_list(run, indices):
    return "\n".join(f"* Run {index + 1}: {run.describe(index)}" for index in sorted(indices)) + "\n"


def block_lines(blocks):
    lines = []
    for cell in DRAWN:
        report = blocks / cell / "report.json"
        try:
            data = json.loads(report.read_text())
            figures = data["figures"]
            checks = data["checks"]
            area = figures[f"{cell}.area_um2"]
            wiring = figures[f"{cell}.wiring_fF"]
            drc = checks["drc"]["status"]
            lvs = "; ".join(item["text"] for item in checks["lvs"]["items"])
        except OSError as error:
            raise Error(f"no record {report}: {error.strerror}") from None
        except (ValueError, KeyError) as error:
            raise Error(f"{report} lacks {error}") from None
        lines.append([cell, f"{area:.0f}", f"{wiring:.0f}", drc, f"{checks['lvs']['status']} ({lvs})",
                      f"{data['verdict']} (signoff {data['version']})"])
    return lines


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def banner(command):
    return f".. Generated by {command}\n.. from the runs listed at the end. Do not edit.\n\n"


def corner_lines(corners):
    lines = []
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                      passives if corner.get("cap", passives) == passives else f"{passives} R, {corner['cap']} C"])
    return lines


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def characteristics_text(command, config, corners, run):
    run.used = set()
    main = [name for name, spec in config.items()
            if not spec["figure"].startswith(("model.", "logic_bench.", "logic_flow."))]
    lines = table_lines(config, run, main, printed_lines(run))
    models = model_lines(config, run)
    used = set(run.used)
    splits = {tuple(map(tuple, run.netlists(index))) for index in used}
    check(len(splits) == 1, "the runs differ in which blocks they simulate extracted")
    extracted, schematic = splits.pop()

    text = banner(command)
    text += "The figures are given over four corners of process, supply, temperature and passives.\n\n"
    text += list_table(corner_lines(corners),
                       ["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors and capacitors"],
                       [12, 10, 10, 14, 20]) + "\n"
    text += "The figures below come from the runs listed after the tables. "
    if extracted and schematic:
        text += (f"In those runs {words(extracted)} are simulated from their extracted netlists and "
                 f"{words(schematic)} from their schematics. Source schematic is signoff's label for such a run, "
                 f"because {words(schematic)} are not drawn. ")
    text += ("Minimum and maximum are taken over the corners and conditions given, and the typical figure is "
             "the one at tt and mid-range.\n\n")
    text += list_table(lines, HEADER, WIDTHS) + "\n"
    if any(line[7] == "not yet run" for line in models):
        text += ("The Python model will give the figures below beside the transistors' own. A row reads not yet "
                 "run until the model bench has run.\n\n")
    else:
        text += ("The Python model gives the figures below from block runs at each corner, each beside the "
                 "transistors' own figure from the same run of the model bench. Its settling is judged by the "
                 "first row.\n\n")
    text += list_table(models, HEADER, WIDTHS) + "\n"
    text += "The figures were taken from these runs:\n\n" + run_list(run, used)
    return text


def curves_text(command, curves, run):
    used = set()
    text = banner(command)
    for curve in curves:
        used.update(curve.runs)
        runs = ", ".join(str(index + 1) for index in curve.runs)
        text += (f".. figure:: {curve.name}.png\n   :width: 600px\n\n"
                 f"   {curve.caption} Source: {run.label(curve.runs[0])[1]}. Run {runs}.\n\n")
    text += "The curves were drawn from these runs:\n\n" + run_list(run, used)
    return text


def area_text(command, blocks):
    lines = block_lines(blocks)
    total = sum(float(line[1]) for line in lines)
    text = banner(command)
    text += "The drawn blocks have the following areas and extracted wiring capacitance.\n\n"
    text += list_table(lines + [["total", f"{total:.0f}", "", "", "", ""]],
                       ["Block", "Area (um2)", "Wiring (fF)", "DRC", "LVS", "Verdict of its run"],
                       [12, 10, 10, 6, 36, 16])
    text += (f"\nThe blocks add up to {total / 1e6:.4f} mm2, {total / REFERENCE_UM2:.1f} times the "
             f"{REFERENCE_UM2 / 1e6:.4f} mm2 of the 130 nm amplifier with transconductance feedback in "
             "Design of a Rail-to-Rail Folded Cascode Amplifier with Transconductance Feedback Circuit, "
             "section III and Table II.\n")
    text += f"\nThe figures were taken from the blocks' own ``signoff run`` folders in {shown(blocks)}.\n"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet")
    parser.add_argument("runs", nargs="*", default=["build/signoff/r2r_driver"],
                        help="run folders; a later one replaces the runs and rows of an earlier one")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "r2r_driver.toml"))
    parser.add_argument("--blocks", help="folder of the drawn blocks' runs (default: beside the first run)")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    words_given = argv if argv is not None else sys.argv[1:]
    command = "python3 -m r2r.datasheet " + " ".join(shown(word) if Path(word).exists() else word
                                                      for word in words_given)
    doc = Path(arguments.doc)
    blocks = Path(arguments.blocks) if arguments.blocks else Path(arguments.runs[0]).parent

    # everything is read and checked before anything is written
    try:
        config, corners = read_config(arguments.config)
        run = Run(arguments.runs)
        unknown = sorted({row.name for row in run.rows} - set(config))
        check(not unknown, f"values.csv has rows that {arguments.config} does not name: {', '.join(unknown)}")
        samples = config["offset_sigma"].get("samples", 30)
        curves = [read_gm(run), read_loop(run), read_settle(run), read_noise(run), read_psrr(run),
                  read_offset(run, samples), read_startup(run)]
        for picture in LAYOUT_PICTURES:
            check((doc / picture).is_file(), f"{doc / picture} is missing; make layout-png draws it")
        texts = {
            "datasheet_characteristics.rst": characteristics_text(command, config, corners, run),
            "datasheet_curves.rst": curves_text(command, curves, run),
            "datasheet_area.rst": area_text(command, blocks),
        }
        try:
            import matplotlib  # noqa: F401
        except ImportError:
            raise Error("matplotlib is not installed; make datasheet installs it") from None
    except Error as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for curve in curves:
        curve.draw(curve, doc / f"{curve.name}.png")
    for name, text in texts.items():
        (doc / name).write_text(text)
    print(f"datasheet: {len(curves)} curves and {len(texts)} tables written in {shown(doc)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
