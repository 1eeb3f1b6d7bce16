#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chain_sigma.py   Square-root law probe on cell chains
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import string
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------------------
# Kit and setup
# ---------------------------------------------------------------------------
PDK_ROOT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK          = "ihp-sg13g2"
SPICEINIT    = PDK_ROOT / PDK / "libs.tech/ngspice/.spiceinit"
TEMPLATE     = Path(__file__).with_name("chain.sp")
RUN_ROOT     = Path("/tmp/probe_chain")

STAGES       = (1, 4, 16)
FAMILY_SEEDS = {"sg13g2_inv_1": 1001, "sg13g2_buf_1": 2001, "sg13g2_buf_8": 3001}
BOOT_SEED    = 7
BOOT_DRAWS   = 10000
MAX_JOBS     = 2
INVERTING    = {"sg13g2_inv_1"}

SETUP = {
    "section": "mos_tt_mismatch",
    "temp":    "25",
    "vdd":     "1.2",
    "t_rise0": "100p",
    "t_rise1": "266.7p",
    "t_step":  "1p",
    "t_max":   "2p",
}
HALF_VDD = 0.6

# Crossings are interpolated linearly between time points. The 2 ps step limit
# keeps a stage delay within 40 fs of a run at 0.25 ps.

# The falling edge enters while the rising one is still in the 16-stage chain,
# to shorten the window. Both waves travel at the same speed more than ten
# stages apart, so no stage sees both (inv_1 matched a 4 ns window within 8 fs).
WINDOWS = {
    "sg13g2_inv_1": {"t_fall0": "800p",  "t_fall1": "966.7p",  "t_stop": "1.8n"},
    "sg13g2_buf_1": {"t_fall0": "1000p", "t_fall1": "1166.7p", "t_stop": "2.4n"},
    "sg13g2_buf_8": {"t_fall0": "1000p", "t_fall1": "1166.7p", "t_stop": "2.4n"},
}

VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def node(n, k):
    return f"zz_c{n}_{k}"


def inner(n, k):
    return f"xzz_c{n}_{k}.net1"


def build_deck(cell, seed, samples):
    chains = []
    measures = []
    for n in STAGES:
        rows = [(f"x{node(n, 0)}", node(n, 0), "zz_in")]
        rows += [(f"x{node(n, k)}", node(n, k), node(n, k - 1)) for k in range(1, n + 1)]
        rows += [(f"x{node(n, 'l')}", node(n, "l"), node(n, n))]
        chains += [f"{name:<12} {output:<10} {source:<10} zz_vdd  0  {cell}" for name, output, source in rows]
        chains.append("")

        for k in range(n + 1):
            for edge in (1, 2):
                measures.append(f".meas tran t{n}_{k}_{edge} when v({node(n, k)})={HALF_VDD} cross={edge}")

    # buffer midpoints, 16-stage chain only
    if "buf" in cell:
        for k in range(1, 17):
            for edge in (1, 2):
                measures.append(f".meas tran u16_{k}_{edge} when v({inner(16, k)})={HALF_VDD} cross={edge}")

    fields = dict(SETUP, **WINDOWS[cell], cell=cell, seed=seed, samples=samples,
                  chains="\n".join(chains).rstrip(), measures="\n".join(measures))
    return string.Template(TEMPLATE.read_text()).substitute(fields)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def start(cell, seed, samples, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "chain.sp").write_text(build_deck(cell, seed, samples))
    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")
    log = open(folder / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", "chain.sp"], cwd=folder, env=env,
                            stdout=log, stderr=subprocess.STDOUT)


def run_all(jobs):
    waiting = list(jobs)
    active = {}
    elapsed = {}
    while waiting or active:
        while waiting and len(active) < MAX_JOBS:
            key, cell, seed, samples, folder = waiting.pop(0)
            active[key] = (start(cell, seed, samples, folder), time.monotonic())
        time.sleep(0.5)
        for key, (process, began) in list(active.items()):
            if process.poll() is not None:
                elapsed[key] = time.monotonic() - began
                if process.returncode != 0:
                    sys.exit(f"ngspice failed in {key}, see its ngspice.log")
                del active[key]
    return elapsed


def parse(log_path):
    samples = []
    current = {}
    for line in log_path.read_text(errors="replace").splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name == "zz_sample":
            samples.append(current)
            current = {}
        else:
            current[name] = value
    names = set().union(*samples) if samples else set()
    for index, sample in enumerate(samples):
        missing = names - set(sample)
        if missing:
            sys.exit(f"{log_path}: sample {index} lacks {sorted(missing)[:4]}")
    return samples


# ---------------------------------------------------------------------------
# Reduction
# ---------------------------------------------------------------------------
def crossings(samples, prefix, n, indices):
    return np.array([[[s[f"{prefix}{n}_{k}_{edge}"] for edge in (1, 2)]
                      for k in indices] for s in samples])


def edge_sigma(values):
    per_edge = values.std(axis=0, ddof=1)
    return math.sqrt(np.mean(per_edge ** 2)), per_edge


def mean_corr(first, second):
    first = first - first.mean(axis=0)
    second = second - second.mean(axis=0)
    pearson = (first * second).sum(axis=0) / np.sqrt((first ** 2).sum(axis=0) * (second ** 2).sum(axis=0))
    return float(pearson.mean())


def family_stats(cell, samples):
    times = {n: crossings(samples, "t", n, range(n + 1)) for n in STAGES}
    paths = {n: times[n][:, n, :] - times[n][:, 0, :] for n in STAGES}
    stages16 = np.diff(times[16], axis=1)

    def ratios(index):
        gate, _ = edge_sigma(paths[1][index])
        return {n: edge_sigma(paths[n][index])[0] / gate / math.sqrt(n) for n in STAGES}

    def rho(index):
        block = stages16[index]
        return mean_corr(block[:, :-1, :], block[:, 1:, :])

    # edges named by the input of the measured stage
    everyone = np.arange(len(samples))
    gate, gate_edges = edge_sigma(paths[1])
    if cell in INVERTING:
        gate_edges = gate_edges[::-1]
    result = {
        "samples":    len(samples),
        "gate_ps":    gate * 1e12,
        "gate_edges": gate_edges * 1e12,
        "norm":       ratios(everyone),
        "rho":        rho(everyone),
        "rho_lag2":   mean_corr(stages16[:, :-2, :], stages16[:, 2:, :]),
        "stage_ps":   float(np.sqrt(np.mean(stages16.std(axis=0, ddof=1) ** 2))) * 1e12,
        "mean_ps":    float(paths[1].mean()) * 1e12,
    }
    result["predicted"] = {n: math.sqrt(n + 2 * (n - 1) * result["rho"]) / math.sqrt(n)
                           for n in STAGES}

    # bootstrap over samples
    generator = np.random.default_rng(BOOT_SEED)
    boot_norm, boot_rho = [], []
    for _ in range(BOOT_DRAWS):
        index = generator.integers(0, len(samples), len(samples))
        boot_norm.append(ratios(index)[16])
        boot_rho.append(rho(index))
    result["norm16_band"] = tuple(np.percentile(boot_norm, [5, 95]))
    result["rho_band"] = tuple(np.percentile(boot_rho, [5, 95]))

    # identical first stages of the 4- and 16-stage chains
    first4 = times[4][:, 1, :] - times[4][:, 0, :]
    first16 = times[16][:, 1, :] - times[16][:, 0, :]
    result["twin_ps"] = float(np.abs(first4 - first16).max()) * 1e12

    # halves of each buffer
    if "u16_1_1" in samples[0]:
        middle = crossings(samples, "u", 16, range(1, 17))
        front = middle - times[16][:, :16, :]
        back = times[16][:, 1:, :] - middle
        result["inside"] = mean_corr(front, back)
        result["across"] = mean_corr(back[:, :-1, :], front[:, 1:, :])
    return result


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def report(stats, seeds):
    lines = [
        "| cell | samples | seed | gate sigma, input rise / fall (ps) | ratio/sqrt(n), n=4 | "
        "ratio/sqrt(n), n=16 | 90 % band, n=16 | rho | rho lag 2 | "
        "predicted n=4 | predicted n=16 |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, s in stats.items():
        lines.append(
            f"| {cell} | {s['samples']} | {seeds[cell]} | "
            f"{s['gate_edges'][0]:.2f} / {s['gate_edges'][1]:.2f} | "
            f"{s['norm'][4]:.3f} | {s['norm'][16]:.3f} | "
            f"{s['norm16_band'][0]:.2f} to {s['norm16_band'][1]:.2f} | "
            f"{s['rho']:.3f} | {s['rho_lag2']:.3f} | "
            f"{s['predicted'][4]:.3f} | {s['predicted'][16]:.3f} |")
    lines.append("")
    lines.append("| cell | mean stage delay (ps) | gate sigma (ps) | in-chain stage sigma (ps) | "
                 "rho 90 % band | max twin difference (ps) | halves inside | halves across |")
    lines.append("|---|---|---|---|---|---|---|---|")
    for cell, s in stats.items():
        inside = f"{s['inside']:.3f}" if "inside" in s else "-"
        across = f"{s['across']:.3f}" if "across" in s else "-"
        lines.append(
            f"| {cell} | {s['mean_ps']:.2f} | {s['gate_ps']:.3f} | {s['stage_ps']:.3f} | "
            f"{s['rho_band'][0]:.3f} to {s['rho_band'][1]:.3f} | {s['twin_ps']:.3f} | "
            f"{inside} | {across} |")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Seed check
# ---------------------------------------------------------------------------
def check(cell, samples):
    seed = FAMILY_SEEDS[cell]
    runs = {"first": seed, "again": seed, "other": seed + 1}
    jobs = [(key, cell, value, samples, RUN_ROOT / "check" / key) for key, value in runs.items()]
    elapsed = run_all(jobs)
    parsed = {key: parse(RUN_ROOT / "check" / key / "ngspice.log") for key in runs}

    def path16(sample):
        return (sample["t16_16_1"] - sample["t16_0_1"]) * 1e12

    for key in runs:
        values = " ".join(f"{path16(s):.3f}" for s in parsed[key])
        print(f"{key:<6} seed {runs[key]}  16-stage path (ps): {values}  ({elapsed[key]:.1f} s)")
    first4 = [(s["t4_1_1"] - s["t4_0_1"]) * 1e12 for s in parsed["first"]]
    first16 = [(s["t16_1_1"] - s["t16_0_1"]) * 1e12 for s in parsed["first"]]
    print("identical first stages, chains 4 / 16 (ps): "
          + "  ".join(f"{a:.3f}/{b:.3f}" for a, b in zip(first4, first16)))
    print("rerun repeats:", parsed["first"] == parsed["again"])


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("check", "run", "reduce"))
    parser.add_argument("--cells", nargs="+", default=["sg13g2_inv_1", "sg13g2_buf_1"])
    parser.add_argument("--samples", type=int, default=100)
    args = parser.parse_args()

    if args.mode == "check":
        check(args.cells[0], args.samples)
        return

    if args.mode == "run":
        jobs = [(cell, cell, FAMILY_SEEDS[cell], args.samples, RUN_ROOT / cell) for cell in args.cells]
        for cell, seconds in run_all(jobs).items():
            print(f"{cell}: {seconds:.0f} s")

    stats = {cell: family_stats(cell, parse(RUN_ROOT / cell / "ngspice.log")) for cell in args.cells}
    print(report(stats, FAMILY_SEEDS))


if __name__ == "__main__":
    main()
