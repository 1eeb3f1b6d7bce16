# ---------------------------------------------------------------------------
# mc_report.py   Monte Carlo report and histograms
# ---------------------------------------------------------------------------
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from . import mc  # noqa: E402
from .compare import project_commit  # noqa: E402
from .errors import ScanError  # noqa: E402
from .fit_report import save_figure  # noqa: E402

# histograms: sg13g2_a21oi_1 A1 on its rising input, whose output falls
PLOT_CELL, PLOT_PIN, PLOT_EDGE = "sg13g2_a21oi_1", "A1", "fall"
CORNER_STYLES = {"ss": ("tab:red", "--"), "tt": ("black", "-"), "ff": ("tab:blue", ":")}
SECOND_SEED_LIMIT_PS = 1.0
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
    rows = ["| Variation | Edge | Typical (ps) | Predicted (ps) | Sampled (ps) | Error (%) | Result |",
            "|---|---|---|---|---|---|---|"]
    for name, entry in method["agreement"].items():
        variation, edge = name.split("/")
        typical = method["predictions"][variation]["typical_s"][edge]
        rows.append(f"| {variation} | {edge} | {ps(typical)} | {entry['predicted_ps']:.3f} | "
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


def against_limit(value: float) -> str:
    if value < SECOND_SEED_LIMIT_PS:
        return "below"
    return "above" if value > SECOND_SEED_LIMIT_PS else "equal to"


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
             f"The second method runs {', '.join(tested)} at tt once with every varying parameter at its nominal,",
             "then twice more for each parameter, moved one sigma up and one sigma down. Half the difference of",
             "the two is the parameter's change of delay per sigma, and the changes are summed in quadrature. The",
             f"predicted sigma is set against the sampled sigma of seed {seed} below, with a bound of "
             f"{method['bound_pct']:g} %.", "",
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

    # figures
    text += ["## 6. Figures", "",
             f"Each figure is a histogram of the {count} samples of seed {seed} of {without_edge(plotted)} on its",
             f"rising input, whose output {PLOT_EDGE}s, in one variation. The vertical lines are the ss, tt and ff "
             "runs.", ""]
    for variation in mc.VARIATIONS:
        text += [f"![{Path(figures[variation]).stem}]({figures[variation]})", ""]

    # not run
    text += ["## 7. Not run", ""]
    if data["left_out"]:
        text += ["The decks hold combinational arcs only, so the three-state enable and disable arcs below are "
                 "not run.", "", *[f"- {arc}" for arc in data["left_out"]], ""]
    else:
        text += ["Every arc of the cells is in the decks.", ""]
    text += [f"The second method runs on one arc only, {', '.join(tested)}, and not on the other arcs."]
    return text


def write_report(path: Path, data: dict, plan, command: str) -> Path:
    arc = plot_arc(data)
    figures = {}
    for variation in mc.VARIATIONS:
        name = figure_name(arc, variation)
        histogram(path.parent / name, data, variation, arc)
        figures[variation] = name
    path.write_text(report_text(data, plan, command, figures))
    return path
