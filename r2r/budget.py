# ---------------------------------------------------------------------------
# budget.py  mismatch budget of the gm sweep by device group
# ---------------------------------------------------------------------------
# python3 -m r2r.budget RUN_FOLDER OUT_FOLDER [--seeds 30]
#
# RUN_FOLDER is one mismatch sample of the gm_sweep bench as `signoff sim
# --schematic --samples 2` leaves it (run.sp and cells.spice). Each group
# keeps its mismatch while every other kit device gets mult = 1e8. The
# kit's models use mult only to scale the mismatch draw, so the rest of the
# circuit stays nominal, and the seeds draw the same values as the sign-off
# samples of the same number.

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from r2r import measure

GROUPS = {
    "replica nmos pair": [r"r2r_input\.xrn\S+"],
    "replica pmos pair": [r"r2r_input\.xrp\S+"],
    "nmos tails": [r"r2r_input\.x[mr]tn\S*"],
    "pmos tails": [r"r2r_input\.x[mr]tp\S*"],
    "main pairs": [r"r2r_input\.xm[np][ab]"],
    "replica top fold": [r"r2r_gmloop\.xq1[1-4]"],
    "replica bottom fold": [r"r2r_gmloop\.xq1[5-8]"],
    "comparator T2 and R_ref": [r"r2r_gmloop\.x(q7|q8|q9|q10|rref)\S*"],
    "dV chains and clamps": [r"r2r_gmloop\.x(q[1-6][ab]?|r([1-9]|1[0-8])|rc)"],
    "V-to-I and control mirrors": [r"r2r_gmloop\.x(q2[1-6]|r21)"],
    "summing stage": [r"r2r_classab\.\S+"],
    "bias": [r"r2r_bias\.\S+"],
}


def variant(cells, patterns):
    """cells.spice with every kit device outside the group at mult = 1e8."""
    lines = []
    block = None
    for line in cells.split("\n"):
        found = re.match(r"\.subckt\s+(\S+)", line)
        if found:
            block = found.group(1)
        elif line.startswith(".ends"):
            block = None
        elif block and re.match(r"x\S+\s", line) and "sky130_fd_pr__" in line:
            key = f"{block}.{line.split()[0]}"
            if not any(re.fullmatch(pattern, key) for pattern in patterns):
                line += " mult=1e8"
        lines.append(line)
    return "\n".join(lines)


def simulate(job):
    folder, deck, cells, links, environment = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    for name, target in links:
        link = folder / name
        if not link.exists():
            link.symlink_to(target)
    with open(folder / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       env=environment, check=True)
    rows = np.loadtxt(folder / "gm.dat", skiprows=1)
    return rows[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="budget")
    parser.add_argument("run")
    parser.add_argument("out")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    run = Path(arguments.run)
    deck = (run / "run.sp").read_text()
    cells = (run / "cells.spice").read_text()
    if "MC_MM_SWITCH=1" not in deck:
        print("budget: the run folder is not a mismatch sample", file=sys.stderr)
        return 1
    links = [(entry.name, os.path.realpath(entry)) for entry in run.iterdir() if entry.is_symlink()]

    # the start-up file that signoff wrote for this bench's runs
    startup = run.resolve().parents[2] / "spice"
    if not (startup / ".spiceinit").is_file():
        print(f"budget: no ngspice start-up file in {startup}", file=sys.stderr)
        return 1
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(startup))

    groups = {"all devices": [r".*"], **GROUPS}
    jobs = []
    for group, patterns in groups.items():
        text = variant(cells, patterns)
        for seed in range(1, arguments.seeds + 1):
            seeded = re.sub(r"\.option seed=\d+", f".option seed={seed}", deck)
            folder = Path(arguments.out) / re.sub(r"\W+", "_", group) / f"seed{seed}"
            jobs.append((folder, seeded, text, links, environment))
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        curves = list(pool.map(simulate, jobs))

    # spread of the gm at the ends of the range against mid-rail, in % of
    # the mean, and the worst variation, over the seeds of each group
    common_mode = np.linspace(0.15, 1.65, len(curves[0]))
    low = common_mode < 0.31
    middle = (common_mode > 0.79) & (common_mode < 1.01)
    high = common_mode > 1.49
    print(f"{'group':28s} {'worst %':>8s} {'low end %':>10s} {'high end %':>11s}")
    for number, group in enumerate(groups):
        sample = np.array(curves[number * arguments.seeds:(number + 1) * arguments.seeds])
        mean = sample.mean(axis=1)
        worst = max(measure.variation_pct(curve, len(curve)) for curve in sample)
        spread_low = np.std((sample[:, low].mean(axis=1) - sample[:, middle].mean(axis=1)) / mean) * 100
        spread_high = np.std((sample[:, high].mean(axis=1) - sample[:, middle].mean(axis=1)) / mean) * 100
        print(f"{group:28s} {worst:8.2f} {spread_low:10.2f} {spread_high:11.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
