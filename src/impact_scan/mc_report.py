# ---------------------------------------------------------------------------
# mc_report.py   Monte Carlo report and histograms
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402

from . import chains, distribution, mc, second_method  # noqa: E402
from .compare import project_commit  # noqa: E402
from .errors import ScanError  # noqa: E402
from .fit_report import save_figure  # noqa: E402

# histograms: sg13g2_a21oi_1 A1 on its rising input, whose output falls
PLOT_CELL, PLOT_PIN, PLOT_EDGE = "sg13g2_a21oi_1", "A1", "fall"
CORNER_STYLES = {"ss": ("tab:red", "--"), "tt": ("black", "-"), "ff": ("tab:blue", ":")}
SECOND_SEED_LIMIT_PS = 1.0
SQRT_LAW_LIMIT_PCT = 25.0
TREND_LIMIT = 0
CHANGE_TARGET = 0.05
CHAIN_FIGURE = "mc_chain_sigma.png"
LARGEST_MOVES = 3
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five"}


def ps(seconds: float, digits: int = 1) -> str:
    return f"{seconds * 1e12:.{digits}f}"


def code(text) -> str:
    return f"`{text}`" if text not in (None, "") else ""


def number(value: float | None) -> str:
    return "" if value is None else f"{value:.4g}"


def signed(value: float) -> str:
    return f"{round(value, 2) + 0.0:+.2f}"


def listed(names) -> str:
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def first_seed(data: dict) -> str:
    return str(data["seeds"][0])


def without_edge(arc: str) -> str:
    return arc.rsplit("/", 1)[0]


# ---------------------------------------------------------------------------
# Arc of the figures
# ---------------------------------------------------------------------------
def plot_arc(data: dict, cell: str = PLOT_CELL, pin: str = PLOT_PIN, edge: str = PLOT_EDGE) -> str:
    if "arcs" not in data:
        raise ScanError(1341, "the Monte Carlo data lacks 'arcs'; rerun 'impact-scan mc'")
    for arc in data["arcs"]:
        parts = arc.split("/")
        if parts[0] == cell and parts[1] == pin and parts[-1] == edge:
            return arc
    raise ScanError(1340, f"the Monte Carlo data holds no arc of {cell} {pin} with its output {edge}ing")


def figure_name(arc: str, variation: str) -> str:
    cell, pin = arc.split("/")[:2]
    return f"mc_{cell}_{pin}_{variation}.png"


def histogram(path: Path, data: dict, variation: str, arc: str) -> Path:
    if arc not in data.get("arcs", []):
        raise ScanError(1340, f"the Monte Carlo data holds no arc {arc} to draw")
    seed = first_seed(data)
    try:
        samples = [value * 1e12 for value in data["runs"][variation][seed][arc]]
        lines = {process: data["corners"][process][arc] * 1e12 for process in CORNER_STYLES}
    except KeyError as error:
        raise ScanError(1341, f"the Monte Carlo data lacks {error} for the histogram of {arc}") from None

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist(samples, bins=20, color="tab:gray", edgecolor="white", linewidth=0.5)
    for process, delay in lines.items():
        color, style = CORNER_STYLES[process]
        axes.axvline(delay, color=color, linestyle=style, linewidth=1, label=f"{process} {delay:.1f} ps")
    axes.set_xlabel("delay (ps)")
    axes.set_ylabel("samples")
    axes.set_title(f"{arc}\n{variation} variation, seed {seed}, {len(samples)} samples", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    return save_figure(figure, path)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def design_rows(data: dict, plan) -> list[str]:
    sections = data["sections"]
    return ["| Figure | Value |", "|---|---|",
            f"| run | {data['run']} |",
            f"| cells | {len(data['cells'])} ({', '.join(data['cells'])}) |",
            f"| point | first slew and first load of each cell's committed grid at {plan.reference_corner}, "
            f"{data['vdd']:g} V, {data['temp']:g} C |",
            f"| global variation | section {sections['global']} |",
            f"| local variation | section {sections['local']} |",
            f"| samples | {data['samples']} per seed and variation |",
            f"| seeds | {', '.join(str(seed) for seed in data['seeds'])} |",
            f"| decks | {plan.chunk} samples of one seed each, one section per deck |",
            f"| setseed | sample j of seed S starts from {plan.seed_stride} S + j |",
            f"| corner runs | {listed(plan.corner_processes)}, one run each at the same point |",
            f"| arcs in the decks | {len(data['arcs'])}, each output edge counted |",
            f"| arcs left out | {len(data['left_out'])} |"]


def point_rows(data: dict) -> list[str]:
    rows = ["| Cell | Slew (library unit) | Load (fF) | Input ramp (ps) |", "|---|---|---|---|"]
    for cell, entry in data["points"].items():
        rows.append(f"| {cell} | {entry['slew']:g} | {entry['load_f'] * 1e15:.2f} | {ps(entry['ramp_s'])} |")
    return rows


def parameter_rows(records: list[dict]) -> list[str]:
    varying = [record for record in records if record["varies"]]
    plain = any(record["kind"] == "gauss" for record in varying)
    transistors = sorted({name for record in varying for name in record.get("device_sigmas") or {}})
    heads = ["Name", "Sets", "Device", "Nominal as written", "Nominal value", "Spread as written"]
    heads += ["Sigma"] * plain
    heads += [f"Sigma at {name}" for name in transistors]
    rows = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for record in varying:
        cells = [record["name"], record["sets"], record["device"], code(record["nominal"]),
                 number(record["nominal_value"]), code(record["spread"])]
        if plain:
            cells.append(number(record.get("sigma")) if record["kind"] == "gauss" else "")
        at = record.get("device_sigmas") or {}
        cells += [number(at.get(name)) for name in transistors]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def still_rows(records: list[dict]) -> list[str]:
    rows = ["| Name | Sets | Device | Written at | Reason |", "|---|---|---|---|---|"]
    for record in records:
        if not record["varies"]:
            rows.append(f"| {record['name']} | {record['sets']} | {record['device']} | "
                        f"{record['file']}:{record['line']} | {record['reason']} |")
    return rows


def draw_rows(draws: dict[str, dict]) -> list[str]:
    rows = ["| Name | Mean drawn | Sigma drawn | Sigma from the reader | Ratio |", "|---|---|---|---|---|"]
    for name, found in draws.items():
        ratio = f"{found['sigma'] / found['expected_sigma']:.3f}" if found["expected_sigma"] else "held"
        rows.append(f"| {name} | {found['mean']:.4g} | {found['sigma']:.4g} | {found['expected_sigma']:.4g} | "
                    f"{ratio} |")
    return rows


def distribution_rows(moments: dict[str, dict]) -> list[str]:
    rows = ["| Arc | Mean (ps) | Sigma (ps) | Sigma/mean (%) | Skew | Excess kurtosis | p1 (ps) | p50 (ps) | "
            "p99 (ps) |", "|---|---|---|---|---|---|---|---|---|"]
    for arc, found in moments.items():
        rows.append(f"| {arc} | {ps(found['mean'])} | {ps(found['sigma'], 3)} | "
                    f"{100 * found['sigma'] / found['mean']:.1f} | {signed(found['skew'])} | "
                    f"{signed(found['kurtosis'])} | "
                    f"{ps(found['p1'])} | {ps(found['p50'])} | {ps(found['p99'])} |")
    return rows


def corner_rows(data: dict, placements: dict[str, dict], means: dict[str, dict]) -> list[str]:
    rows = ["| Arc | ss (ps) | ss (sigma) | ss (percentile) | ff (ps) | ff (sigma) | ff (percentile) | tt (ps) | "
            "Global mean (ps) |", "|---|---|---|---|---|---|---|---|---|"]
    for arc, found in placements.items():
        slow, fast = found["ss"], found["ff"]
        rows.append(f"| {arc} | {ps(data['corners']['ss'][arc])} | {signed(slow['sigma'])} | "
                    f"{slow['percentile']:.1f} | "
                    f"{ps(data['corners']['ff'][arc])} | {signed(fast['sigma'])} | {fast['percentile']:.1f} | "
                    f"{ps(data['corners']['tt'][arc])} | {ps(means[arc]['mean'])} |")
    return rows


def bound_lines(placements: dict[str, dict]) -> list[str]:
    missed = {arc: found for arc, found in placements.items()
              if found["slower_than_slow"] or found["faster_than_fast"]}
    if not missed:
        return ["No sample of any arc is slower than its ss run or faster than its ff run, so both corners bound "
                "the samples of every arc."]
    lines = ["On the arcs below a corner is not a bound of the samples, with the count of samples slower than ss "
             "and faster than ff."]
    lines += [""] + [f"- {arc}: {found['slower_than_slow']} slower than ss, {found['faster_than_fast']} faster "
                     "than ff" for arc, found in missed.items()]
    return lines


def agreement_rows(method: dict) -> list[str]:
    rows = ["| Arc | Variation | Edge | Typical (ps) | Predicted (ps) | Sampled (ps) | Error (%) | Result |",
            "|---|---|---|---|---|---|---|---|"]
    for name, entry in method["agreement"].items():
        variation, edge = name.split("/")
        if edge == second_method.GATE:
            typical = sum(method["predictions"][edge]["typical_s"].values()) / len(mc.EDGES)
            edge = "both, pooled"
        else:
            typical = method["predictions"][variation]["typical_s"][edge]
        rows.append(f"| {without_edge(entry['arc'])} | {variation} | {edge} | {ps(typical)} | "
                    f"{entry['predicted_ps']:.3f} | "
                    f"{entry['sampled_ps']:.3f} | {entry['error_pct']:+.1f} | "
                    f"{'MISS' if entry['misses'] else 'within'} |")
    return rows


def move_rows(predictions: dict) -> list[str]:
    rows = ["| Variation | Edge | Move | Change (ps) | Share of predicted variance (%) |", "|---|---|---|---|---|"]
    for variation, prediction in predictions.items():
        for edge in mc.EDGES:
            changes = {move: change[edge] for move, change in prediction["changes_s"].items()}
            largest = sorted(changes, key=lambda move: -abs(changes[move]))[:LARGEST_MOVES]
            variance = prediction["sigma_s"][edge] ** 2
            for move in largest:
                share = f"{100 * changes[move] ** 2 / variance:.1f}" if variance > 0 else ""
                rows.append(f"| {variation} | {edge} | {move} | {changes[move] * 1e12:+.3f} | {share} |")
    return rows


def seed_rows(classes: dict[str, dict]) -> list[str]:
    rows = ["| Class | Worst arc | Difference (ps) | Expected spread (ps) | Ratio |", "|---|---|---|---|---|"]
    for kind, entry in classes.items():
        expected = entry["expected_ps"]
        ratio = f"{entry['difference_ps'] / expected:.2f}" if expected > 0 else ""
        rows.append(f"| {kind} | {entry['arc']} | {entry['difference_ps']:.3f} | {expected:.3f} | {ratio} |")
    return rows


def against_limit(value: float, limit: float = SECOND_SEED_LIMIT_PS) -> str:
    if value < limit:
        return "below"
    return "above" if value > limit else "equal to"


# ---------------------------------------------------------------------------
# Chains
# ---------------------------------------------------------------------------
def primary_name(data: dict) -> str:
    # judged_run refuses data without exactly one primary
    mc.judged_run(data)
    return next(name for name, entry in data["chains"].items() if entry["primary"])


def pooled_gate(samples: list[dict], layout: list[tuple[str, int]]) -> dict[str, dict]:
    """Mean, sigma and skew of each edge over the 1-stage chains, sigma as
    the root of their mean variance and skew as their mean."""
    singles = [chains.path_delays(chains.crossings_array(samples, name)) for name in chains.one_stage(layout)]
    found = {}
    for index, edge in enumerate(chains.EDGE_NAMES):
        moments = [distribution.moments(list(delays[:, index])) for delays in singles]
        found[edge] = {"mean": sum(item["mean"] for item in moments) / len(moments),
                       "sigma": math.sqrt(sum(item["sigma"] ** 2 for item in moments) / len(moments)),
                       "skew": sum(item["skew"] for item in moments) / len(moments)}
    return found


def chain_study(entry: dict, plan) -> dict:
    """The law, its bootstrap intervals and the pooled gate of one chain run."""
    layout = mc.chain_layout(plan)
    samples = entry["crossings"]
    return {"law": chains.law(samples, layout),
            "intervals": chains.bootstrap(samples, layout, plan.chains.bootstrap_seed, plan.chains.bootstrap_draws),
            "gate": pooled_gate(samples, layout)}


def reduced_runs(data: dict) -> list[str]:
    """Local runs of the primary's cell below its supply, highest supply first."""
    primary = data["chains"][primary_name(data)]
    found = [name for name, entry in data["chains"].items()
             if entry["variation"] == "local" and entry["cell"] == primary["cell"] and entry["vdd"] < primary["vdd"]]
    return sorted(found, key=lambda name: -data["chains"][name]["vdd"])


def paired_changes(data: dict, plan) -> dict[str, dict]:
    base = data["chains"][primary_name(data)]["crossings"]
    return {name: chains.paired_change(base, data["chains"][name]["crossings"], mc.chain_layout(plan),
                                       plan.chains.bootstrap_seed, plan.chains.bootstrap_draws)
            for name in reduced_runs(data)}


def longest(found: dict) -> int:
    return max(found["lengths"])


def span(bounds: tuple[float, float], digits: int = 3) -> str:
    low, high = bounds
    return f"{low:+.{digits}f} to {high:+.{digits}f}"


def half_width(bounds: tuple[float, float]) -> float:
    return (bounds[1] - bounds[0]) / 2


def samples_needed(width: float, count: int) -> int:
    return 100 * math.ceil(count * (width / CHANGE_TARGET) ** 2 / 100)


def volts(entry: dict) -> str:
    return f"{entry['vdd']:.2f} V"


# ---------------------------------------------------------------------------
# Chain tables
# ---------------------------------------------------------------------------
def limit_rows(found: dict) -> list[str]:
    rows = ["| Row | Figure | Value | Bound | Result |", "|---|---|---|---|---|"]
    for count, entry in found["lengths"].items():
        if count > 1:
            error = entry["error_pct"]
            rows.append(f"| sqrt_law_{count} | path sigma of {count} stages off the law, magnitude | {error:.1f} % | "
                        f"{SQRT_LAW_LIMIT_PCT:g} % | {'within' if error <= SQRT_LAW_LIMIT_PCT else 'over'} |")
    violations = found["trend_violations"]
    rows.append(f"| sigma_trend | steps where relative sigma does not fall or absolute sigma does not rise | "
                f"{violations} | {TREND_LIMIT} | {'within' if violations <= TREND_LIMIT else 'over'} |")
    return rows


def length_cells(count: int, edges: dict, path: float, expected: float, ratio: str, bounds: str, relative: float,
                 correlated: float) -> str:
    cells = [str(count)]
    cells += [f"{ps(edges[edge]['mean'])} | {ps(edges[edge]['sigma'], 3)}" for edge in chains.EDGE_NAMES]
    cells += [ps(path, 3), ps(expected, 3), ratio, bounds, f"{100 * relative:.2f}", f"{correlated:.3f}"]
    cells += [signed(edges[edge]["skew"]) for edge in chains.EDGE_NAMES]
    return "| " + " | ".join(cells) + " |"


def length_rows(study: dict) -> list[str]:
    found, intervals = study["law"], study["intervals"]
    gate = found["gate_sigma"]
    rows = ["| Stages | Rise mean (ps) | Rise sigma (ps) | Fall mean (ps) | Fall sigma (ps) | Path sigma (ps) | "
            "Law (ps) | Ratio | 90 % interval | Relative sigma (%) | Correlated | Rise skew | Fall skew |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
            length_cells(1, study["gate"], gate, gate, "1", "", gate / found["gate_mean"], 1.0)]
    for count, entry in found["lengths"].items():
        if count > 1:
            rows.append(length_cells(count, entry["edges"], entry["path_sigma"], entry["expected_sigma"],
                                     f"{entry['ratio']:.3f}", span(intervals["ratio"][count]), entry["relative"],
                                     found["correlated"][count]))
    return rows


def least_stage(stage_sigmas: list[float]) -> tuple[int, float]:
    index = min(range(len(stage_sigmas)), key=lambda stage: (stage_sigmas[stage], stage))
    return index + 1, stage_sigmas[index]


def run_notes(study: dict) -> list[str]:
    found = study["law"]
    count = longest(found)
    worst, worst_sigma = chains.worst_stage(found["stage_sigmas"])
    least, least_sigma = least_stage(found["stage_sigmas"])
    steps = len(found["lengths"]) - 1
    return [f"Adjacent stages of the {count}-stage chain correlate by rho {found['rho']:+.3f}, with a 90 % "
            f"interval of {span(study['intervals']['rho'])}.",
            f"The trend breaks at {found['trend_violations']} of the {steps} steps between lengths.",
            f"Stage {worst} of the {count}-stage chain varies most, at {ps(worst_sigma, 3)} ps, and stage {least} "
            f"least, at {ps(least_sigma, 3)} ps."]


def change_rows(data: dict, studies: dict, changes: dict) -> list[str]:
    primary = primary_name(data)
    base = studies[primary]["law"]
    counts = [count for count in base["lengths"] if count > 1]
    heads = ["Run", "Gate sigma (ps)", f"Over the gate sigma at {volts(data['chains'][primary])}"]
    for count in counts:
        heads += [f"Ratio change, {count} stages", "90 % interval"]
    heads += ["Rho change", "90 % interval"]
    rows = ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for name, change in changes.items():
        found = studies[name]["law"]
        cells = [name, ps(found["gate_sigma"], 3), f"{found['gate_sigma'] / base['gate_sigma']:.2f}"]
        for count in counts:
            moved = found["lengths"][count]["ratio"] - base["lengths"][count]["ratio"]
            cells += [f"{moved:+.3f}", span(change["ratio"][count])]
        cells += [f"{found['rho'] - base['rho']:+.3f}", span(change["rho"])]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


# ---------------------------------------------------------------------------
# Chain sections
# ---------------------------------------------------------------------------
def law_lines(data: dict, plan, studies: dict) -> list[str]:
    layout = mc.chain_layout(plan)
    singles = chains.one_stage(layout)
    judged = mc.judged_run(data)
    how = "it leads the first seed's local decks"
    if data["chains"][judged]["judges"]:
        how = "data/mc.toml marks it to judge the law"
    lengths = listed(str(count) for count in plan.chains.stages)
    return ["## 6. Square-root law", "",
            f"Chains of {plan.chains.cell} of {lengths} measured stages, then {plan.chains.singles} more chains of",
            "one stage, lead the first seed's local decks, and the other chain runs hold the same chains in decks",
            "of their own. Each chain is driven through one unmeasured stage of its cell and loaded by one more,",
            "so every measured stage sees the slope and load of a stage inside a path. The chain input rises and",
            "then falls in one transient, and both edges travel every chain. The edge sigma of a path is",
            "sqrt((sigma_rise^2 + sigma_fall^2)/2). The gate sigma is that of one stage, pooled over the",
            f"{len(singles)} chains of one stage ({listed(singles)}) as the mean of their variances. The law",
            "expects the path sigma of n stages to be the quadrature sum of n gate sigmas, and each length's",
            "figure is the measured path sigma against that, as a magnitude in per cent.", "",
            f"The figures come from {judged}, since {how}. They are set against the rows of the study limits",
            "below.", "", *limit_rows(studies[judged]["law"]), "",
            "Relative sigma must fall and absolute sigma rise from each length to the next, and every step that",
            "does not counts in sigma_trend. Signoff judges the figures from its own run of the mc bench.", ""]


def run_lines(data: dict, plan, studies: dict) -> list[str]:
    text = ["## 7. Chain runs", "",
            "Each chain run is summarised below over its samples. The row of one stage is the pooled gate, whose",
            "mean is the mean of the chains of one stage, whose sigma is the root of their mean variance and",
            "whose skew is the mean of theirs, so its ratio is 1. The path runs from the driver's output to the",
            "last measured output. The ratio is the path sigma over the law's, which equals the path-to-gate",
            f"ratio over sqrt(n). Its 90 % interval comes from {plan.chains.bootstrap_draws} bootstrap draws of the",
            f"samples, seed {plan.chains.bootstrap_seed}. Relative sigma is the path sigma over the mean of both",
            "edges. The correlated column is sqrt(n + 2 (n - 1) rho)/sqrt(n), the ratio that adjacent stages",
            "correlated by the rho of the longest chain would give.", ""]
    for index, (name, entry) in enumerate(data["chains"].items(), 1):
        text += [f"### 7.{index} {name}", "",
                 f"The {entry['samples']} samples of seed {entry['seed']} of {entry['cell']} under "
                 f"{entry['variation']} variation at {volts(entry)} give the figures below.", "",
                 *length_rows(studies[name]), "", *run_notes(studies[name]), ""]
    return text


def supply_lines(data: dict, studies: dict, changes: dict) -> list[str]:
    primary = primary_name(data)
    text = ["## 8. Reduced supply", "", "### 8.1 Paired change", ""]
    if changes:
        text += ["Sample j of each local run draws the same mismatch at every supply, so the change from",
                 f"{primary} is resampled over the same sample numbers at both supplies. The change of each",
                 "ratio and of rho follows, with the gate sigma of each run.", "",
                 *change_rows(data, studies, changes), ""]
    else:
        text += [f"No local run below {volts(data['chains'][primary])} is in this build, so no change is given.", ""]
    return text + resolve_lines(data, studies, changes)


def resolve_lines(data: dict, studies: dict, changes: dict) -> list[str]:
    primary = primary_name(data)
    count = data["chains"][primary]["samples"]
    stages = longest(studies[primary]["law"])
    own = half_width(studies[primary]["intervals"]["ratio"][stages])
    text = [f"### 8.2 What {count} samples resolve", "",
            f"The 90 % interval of the {stages}-stage ratio of {primary} has a half-width of {own:.3f}."]
    widths = {(name, length): half_width(bounds) for name, change in changes.items()
              for length, bounds in change["ratio"].items()}
    if widths:
        (name, length), width = max(widths.items(), key=lambda item: item[1])
        text.append(f"The widest interval of a ratio change, {length} stages at {volts(data['chains'][name])}, "
                    f"has a half-width of {width:.3f}.")
    else:
        width = own
    if width <= CHANGE_TARGET:
        return text + [f"That is within {CHANGE_TARGET:g} either side already.", ""]
    return text + [f"If that half-width shrinks as 1/sqrt(N), about {samples_needed(width, count)} samples would "
                   f"narrow it to {CHANGE_TARGET:g} either side.", ""]


# ---------------------------------------------------------------------------
# Chain figure
# ---------------------------------------------------------------------------
def plotted_runs(data: dict) -> list[str]:
    """One local run of the primary's cell per supply, the primary first,
    then its global runs."""
    primary = primary_name(data)
    cell = data["chains"][primary]["cell"]
    ordered = [primary] + [name for name in data["chains"] if name != primary]
    local, supplies = [], set()
    for name in ordered:
        entry = data["chains"][name]
        if entry["cell"] == cell and entry["variation"] == "local" and entry["vdd"] not in supplies:
            local.append(name)
            supplies.add(entry["vdd"])
    return local + [name for name in ordered if data["chains"][name]["cell"] == cell
                    and data["chains"][name]["variation"] == "global"]


def sigma_by_length(samples: list[dict], plan) -> dict[int, float]:
    found = chains.law(samples, mc.chain_layout(plan))
    return {1: found["gate_sigma"], **{count: entry["path_sigma"] for count, entry in found["lengths"].items()
                                       if count > 1}}


def chain_curves(data: dict, plan) -> dict[str, dict[int, float]]:
    try:
        return {name: sigma_by_length(data["chains"][name]["crossings"], plan) for name in plotted_runs(data)}
    except (KeyError, IndexError) as error:
        raise ScanError(1341, f"the Monte Carlo data lacks {error} for the chain figure") from None


def chain_figure(path: Path, data: dict, plan) -> Path:
    curves = chain_curves(data, plan)
    figure, axes = pyplot.subplots(figsize=(5, 3.5), dpi=100)
    for index, (name, sigmas) in enumerate(curves.items()):
        color = f"C{index}"
        counts = sorted(sigmas)
        entry = data["chains"][name]
        axes.plot(counts, [sigmas[count] * 1e12 for count in counts], color=color, marker="o",
                  label=f"{entry['variation']} {volts(entry)}")
        reach = list(range(1, max(counts) + 1))
        first = sigmas[1] * 1e12
        axes.plot(reach, [first * math.sqrt(value) for value in reach], color=color, linestyle="--", linewidth=0.8)
        axes.plot(reach, [first * value for value in reach], color=color, linestyle=":", linewidth=0.8)

    # one legend entry per reference style
    axes.plot([], [], color="gray", linestyle="--", linewidth=0.8, label="sigma_1 sqrt(n)")
    axes.plot([], [], color="gray", linestyle=":", linewidth=0.8, label="sigma_1 n")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks(list(plan.chains.stages), [str(count) for count in plan.chains.stages])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("stages n")
    axes.set_ylabel("path sigma (ps)")
    axes.set_title(f"{data['chains'][primary_name(data)]['cell']} chains, edge sigma", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    return save_figure(figure, path)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def report_text(data: dict, plan, command: str, figures: dict[str, str]) -> str:
    try:
        return "\n".join(report_lines(data, plan, command, figures)) + "\n"
    except (KeyError, IndexError) as error:
        raise ScanError(1341, f"the Monte Carlo data lacks {error}; rerun 'impact-scan mc'") from None


def report_lines(data: dict, plan, command: str, figures: dict[str, str]) -> list[str]:
    seed = first_seed(data)
    count = data["samples"]
    names = data["sections"]
    moments = mc.distributions(data)
    placements = mc.corner_placements(data)
    found = mc.figures(data)
    method = data["second_method"]
    tested = sorted({without_edge(entry["arc"]) for entry in method["agreement"].values()})
    plotted = plot_arc(data)

    # design and run
    text = [
        "# Monte Carlo variation of delay", "",
        f"This file is generated by `{command}` at commit {project_commit()}. Every combinational arc of the cells",
        f"runs at one point of its cell under the kit's global variation, section {names['global']}, and apart",
        f"from it under the local variation, section {names['local']}. Each deck loads one section only, because",
        "ngspice keeps the first of two definitions of a device subcircuit and would lose the other section",
        f"without an error. Sample j of seed S starts from setseed {plan.seed_stride} S + j, so no two samples",
        f"share a seed. The {listed(plan.corner_processes)} processes run once each at the same point, to be",
        "placed on the global distribution.", "",
        "The run that this report reads is this.", "",
        *design_rows(data, plan), "",
        "Each cell runs at the point below, with the input ramp that its slew implies.", "",
        *point_rows(data), "",
    ]

    # parameters
    text += ["## 1. Parameters", ""]
    sizes = [f"{device['name']} is {device['w'] * 1e6:.2f} um wide and {device['l'] * 1e6:.2f} um long"
             for device in data["second_method"]["devices"]]
    sizes = listed(sizes) if sizes else ""
    for index, variation in enumerate(mc.VARIATIONS, 1):
        records = data["parameters"][variation]
        text += [f"### 1.{index} {variation.capitalize()} variation, {names[variation]}", "",
                 f"The parameters of {names[variation]} that vary follow, with the nominal and the spread as the "
                 "kit writes them. Sigma is absolute, in the unit of the parameter."]
        if any(record["kind"] == "agauss" and record["varies"] for record in records):
            text += [f"An agauss sigma depends on the transistor, so it is given at each transistor of "
                     f"{plan.second_cell}, the second method's cell" + (f" ({sizes})." if sizes else ".")]
        text += ["", *parameter_rows(records), ""]
        if any(not record["varies"] for record in records):
            text += ["The parameters below do not vary, each for the reason given.", "", *still_rows(records), ""]
        else:
            text += ["Every parameter of the section varies.", ""]

    text += ["### 1.3 Global parameters as drawn", "",
             f"Each global parameter drives a source of its own in a deck of {names['global']}, and the operating",
             f"point of each of the {count} samples of seed {seed} prints its value. The spread of the draws is",
             "set against the reader's sigma below. The stage fails when a held parameter prints two values or",
             f"when a ratio lies more than {plan.draw_bound:g} from 1.", "",
             *draw_rows(data["draws"]), ""]

    # distributions
    text += ["## 2. Distributions", "",
             f"The delay of each arc over the {count} samples of seed {seed} is summarised below for each",
             "variation. Sigma divides by N - 1, and the kurtosis is the excess over a normal distribution, so a",
             "normal distribution has 0.", ""]
    for index, variation in enumerate(mc.VARIATIONS, 1):
        text += [f"### 2.{index} {variation.capitalize()} variation", "",
                 f"The moments under {names[variation]} follow.", "",
                 *distribution_rows(moments[variation]), ""]

    # corners
    text += ["## 3. Corners on the global distribution", "",
             f"The ss and ff runs of each arc are placed on its global distribution of seed {seed} below. A",
             "corner's sigma is its distance from the mean in global sigmas, and its percentile is the share of",
             "samples faster than it, a sample equal to it counted half. The tt run stands beside the global mean.",
             "", *corner_rows(data, placements, moments["global"]), "",
             *bound_lines(placements), ""]

    # second method
    misses = [name for name, entry in mc.second_method_items(data).items() if entry["misses"]]
    text += ["## 4. Second method", "",
             f"The second method runs {plan.second_cell} {plan.second_pin} at tt once with every varying parameter "
             "at its nominal,",
             "then twice more for each parameter, moved one sigma up and one sigma down. Half the difference of",
             "the two is the parameter's change of delay per sigma, and the changes are summed in quadrature. The",
             f"predicted sigma is set against the sampled sigma of seed {seed} below, with a bound of "
             f"{method['bound_pct']:g} %. The gate row moves every device of a 1-stage {plan.chains.cell} chain,",
             "its driver, its stage and its load, under local variation only, and pools both edges as the gate",
             "sigma of the chains does.", "",
             *agreement_rows(method), ""]
    if misses:
        text += ["Each miss stands on the pending list, as " + listed(
            f"study:{mc.SECOND_CHECK}:{name}" for name in misses) + ".", ""]
    text += [f"The {COUNTS.get(LARGEST_MOVES, LARGEST_MOVES)} largest one-sigma changes of each variation and edge "
             "follow, with the share", "of the predicted variance that each carries.", "",
             *move_rows(method["predictions"]), ""]

    # second seed
    worst = found["classes"][found["worst_class"]]
    text += ["## 5. Second seed", "",
             f"Every arc's sigma is taken again from the samples of seed {data['seeds'][1]}. In each arc class the",
             "arc whose sigma differs most between the two seeds is given below, with the spread expected of the",
             f"difference of two sample sigmas of N = {count} samples, sigma sqrt(1/(N - 1) + k/(2N)), where sigma",
             "and the excess kurtosis k are the means of the two seeds. The ratio is the difference over that",
             "spread.", "",
             *seed_rows(found["classes"]), "",
             f"The worst class is {found['worst_class']}, at {worst['difference_ps']:.3f} ps on {worst['arc']}.",
             f"This is {against_limit(worst['difference_ps'])} the bound of {SECOND_SEED_LIMIT_PS:g} ps locked in "
             "the row second_seed of the study limits. Signoff judges the figure from its own run of the mc bench.",
             ""]

    # chains
    studies = {name: chain_study(entry, plan) for name, entry in data["chains"].items()}
    text += law_lines(data, plan, studies)
    text += run_lines(data, plan, studies)
    text += supply_lines(data, studies, paired_changes(data, plan))

    # figures
    text += ["## 9. Figures", "",
             f"Each histogram holds the {count} samples of seed {seed} of {without_edge(plotted)} on its",
             f"rising input, whose output {PLOT_EDGE}s, in one variation. The vertical lines are the ss, tt and ff "
             "runs.", ""]
    for variation in mc.VARIATIONS:
        text += [f"![{Path(figures[variation]).stem}]({figures[variation]})", ""]
    text += [f"The chain figure sets the path sigma of each length against n on log-log axes for "
             f"{listed(plotted_runs(data))}, the gate sigma standing at n = 1. Through each run's point at n = 1",
             "the dashed line grows as sqrt(n), as the law has it, and the dotted line as n, as stages that move",
             "together would.", "",
             f"![{Path(figures['chains']).stem}]({figures['chains']})", ""]

    # not run
    text += ["## 10. Not run", ""]
    if data["left_out"]:
        text += ["The decks hold combinational arcs only, so the three-state enable and disable arcs below are "
                 "not run.", "", *[f"- {arc}" for arc in data["left_out"]], ""]
    else:
        text += ["Every arc of the cells is in the decks.", ""]
    text += [f"The second method runs on {listed(tested)} only, and not on the other arcs."]
    return text + absent_chain_lines(data, plan)


def absent_chain_lines(data: dict, plan) -> list[str]:
    if len(data["chains"]) > 1:
        return []
    text = ["", "Only the primary chain run is in this sample build. The reduced-supply, global, sg13g2_inv_1 and",
            "400-sample chain runs run only in the full build."]
    absent = [run.name for run in plan.chains.runs if run.name not in data["chains"]]
    if absent:
        text += ["", "The full build adds the chain runs below.", "", *[f"- {name}" for name in absent]]
    return text


def write_report(path: Path, data: dict, plan, command: str) -> Path:
    arc = plot_arc(data)
    figures = {}
    for variation in mc.VARIATIONS:
        name = figure_name(arc, variation)
        histogram(path.parent / name, data, variation, arc)
        figures[variation] = name
    chain_figure(path.parent / CHAIN_FIGURE, data, plan)
    figures["chains"] = CHAIN_FIGURE
    path.write_text(report_text(data, plan, command, figures))
    return path
