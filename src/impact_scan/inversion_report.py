# ---------------------------------------------------------------------------
# inversion_report.py   Report of the temperature-inversion supply
# ---------------------------------------------------------------------------
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from .compare import project_commit  # noqa: E402
from .fit_report import save_figure  # noqa: E402
from .inversion import BOUND_MV, NO_INVERSION, RESOLUTION_V, sweep_points  # noqa: E402
from .sweep import Study  # noqa: E402

PLOT_CELL, PLOT_PROCESS = "sg13g2_a21oi_1", "ss"
SLOW_CORNER_VDD, SLOW_CORNER_PROCESS = 1.08, "ss"


def supplies_text(supplies: list[float] | None) -> str:
    if supplies is None:
        return "none, left out of the fit"
    return ", ".join(f"{vdd:.3f}" for vdd in supplies) or "none"


def number(value: float | None, digits: int) -> str:
    return "" if value is None else f"{value:.{digits}f}"


def result_rows(arcs: dict, process: str) -> list[str]:
    rows = ["| Arc | Bisected (V) | Predicted (V) | Difference (mV) | Slope of ln ratio (1/V) | Budget (mV) |",
            "|---|---|---|---|---|---|"]
    for name, entry in arcs.items():
        if name.split("/")[-1] != process:
            continue
        if not entry["bisected_v"]:
            rows.append(f"| {name} | {NO_INVERSION}, {entry['sign']} | none | | | |")
            continue
        rows.append(f"| {name} | {supplies_text(entry['bisected_v'])} | {supplies_text(entry['predicted_v'])} | "
                    f"{number(entry['difference_mv'], 1)} | {number(entry['slope_per_v'][0], 3)} | "
                    f"{number(entry['budget_mv'], 1)} |")
    return rows


def missed_rows(missed: dict) -> list[str]:
    rows = ["| Arc | Bisected (V) | Predicted (V) | Reason | At (V) | -40 C fit (%) | 125 C fit (%) | Carried by |",
            "|---|---|---|---|---|---|---|---|"]
    for name, entry in missed.items():
        reason = entry["reason"] or f"off by {abs(entry['difference_mv']):.1f} mV"
        carried = entry.get("at_crossing")
        errors = [f"{carried['vdd']:.3f}", f"{carried['cold_pct']:+.2f}", f"{carried['hot_pct']:+.2f}",
                  carried["carried_by"]] if carried else [""] * 4
        cells = [name, supplies_text(entry["bisected_v"]), supplies_text(entry["predicted_v"]), reason, *errors]
        rows.append("| " + " | ".join(cells) + " |")
    return rows


def slower_rows(sweep_data: dict, process: str) -> list[str]:
    """C where -40 C is slower, H where 125 C is, per arc and supply, and the
    share of arcs where -40 C is slower."""
    supplies = sorted(sweep_data["supplies"])
    names = [name for name, arc in sweep_data["arcs"].items() if arc["process"] == process]
    rows = ["| Arc | " + " | ".join(f"{vdd:g}" for vdd in supplies) + " |", "|---|" + "---|" * len(supplies)]
    cold = [0] * len(supplies)
    for name in names:
        marks = []
        for index, (_, ratio) in enumerate(sweep_points(sweep_data["arcs"][name], sweep_data["supplies"])):
            marks.append("C" if ratio > 0 else "H" if ratio < 0 else "=")
            cold[index] += ratio > 0
        rows.append(f"| {name} | " + " | ".join(marks) + " |")
    rows.append("| share with -40 C slower | " + " | ".join(f"{count / len(names):.0%}" for count in cold) + " |")
    return rows


def slow_corner_rows(sweep_data: dict) -> list[str]:
    rows = ["| Arc | ln(delay at -40 C / delay at 125 C) | Slower | 125 C slower |", "|---|---|---|---|"]
    for name, arc in sweep_data["arcs"].items():
        if arc["process"] != SLOW_CORNER_PROCESS:
            continue
        ratio = dict(sweep_points(arc, sweep_data["supplies"]))[SLOW_CORNER_VDD]
        rows.append(f"| {name} | {ratio:+.4f} | {'-40 C' if ratio > 0 else '125 C'} | {'yes' if ratio < 0 else 'no'} |")
    return rows


def plot(path: Path, sweep_data: dict, stored: dict) -> Path:
    figure, axes = pyplot.subplots(figsize=(6.4, 4.4), dpi=100)
    for name, arc in sweep_data["arcs"].items():
        if arc["cell"] != PLOT_CELL or arc["process"] != PLOT_PROCESS:
            continue
        points = sweep_points(arc, sweep_data["supplies"])
        line, = axes.plot([vdd for vdd, _ in points], [ratio for _, ratio in points], "-", linewidth=1,
                          label="/".join(name.split("/")[1:4]))
        entry = stored["arcs"].get(name) or stored["missed"].get(name)
        for vdd in entry["bisected_v"]:
            axes.plot([vdd], [0.0], "o", color=line.get_color(), markersize=4)
    axes.axhline(0.0, color="black", linewidth=0.5)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("ln(delay at -40 C / delay at 125 C)")
    axes.set_title(f"{PLOT_CELL} at {PLOT_PROCESS}: sweep (lines) and bisected crossings (points)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    return save_figure(figure, path)


def report_text(sweep_data: dict, stored: dict, plan: Study, command: str, plot_path: Path, commit: str) -> str:
    crossing = sum(1 for entry in stored["arcs"].values() if entry["bisected_v"])
    text = [
        "# Temperature-inversion supply", "",
        f"This file is generated by `{command}` at commit {commit}. For each swept arc it",
        "bisects, on direct runs at the sweep's reference point, the supply at which the delay at -40 C equals",
        "the delay at 125 C, and sets it against the supply at which the stored fit's delays are equal. At",
        "-40 C and 125 C, both fitted temperatures, the stored fit is the fit of that temperature itself.", "",
        "## 1. Run", "",
        "The runs that this report reads are these.", "",
        "| Figure | Value |", "|---|---|",
        f"| sweep | {sweep_data['run']}, {len(sweep_data['cells'])} cells ({', '.join(sweep_data['cells'])}) |",
        f"| inversion | {stored['run']} |",
        f"| bisection | from the sweep's brackets to {RESOLUTION_V * 1000:g} mV, crossing interpolated in the last |",
        f"| bound | {BOUND_MV:g} mV |",
        f"| arcs in the results | {len(stored['arcs'])} of {len(sweep_data['arcs'])}, {crossing} with a crossing |", "",
        "The slope is that of the log ratio of cold to hot delay over the sweep's bracket. The budget is the",
        "crossing shift that the fit's errors at -40 C and 125 C, at the held-out supply nearest the",
        "crossing, would cause: the difference of the two log errors over the slope.", "",
    ]
    for number_, process in enumerate(sweep_data["processes"], 2):
        text += [f"## {number_}. Results at {process}", "", f"The arcs in the results at {process} follow.", "",
                 *result_rows(stored["arcs"], process), ""]
    section = 2 + len(sweep_data["processes"])
    text += [f"## {section}. Arcs left out", "",
             "The arcs below are left out of the results and stand on the pending list. Where the stored fit",
             "holds the arc, both fits are set against direct runs at -40 C and 125 C at the crossing (the",
             "bisected one, or else the predicted one, to 1 mV), and the temperature whose fit errs more in",
             "log terms carries the miss.", "",
             *missed_rows(stored["missed"]), ""]
    for offset, process in enumerate(sweep_data["processes"], 1):
        text += [f"## {section + offset}. Slower temperature at {process}", "",
                 "C marks a supply where -40 C is the slower temperature, H one where 125 C is.", "",
                 *slower_rows(sweep_data, process), ""]
    section += len(sweep_data["processes"]) + 1
    text += [f"## {section}. The kit's slow corner", "",
             f"At {SLOW_CORNER_VDD:g} V and {SLOW_CORNER_PROCESS}, the supply and process of slow_1p08V_125C, the "
             "slower temperature of each arc follows.", "",
             *slow_corner_rows(sweep_data), "",
             f"## {section + 1}. Plot", "",
             "The log ratio of cold to hot delay against supply.", "",
             f"![{plot_path.stem}]({plot_path.name})"]
    return "\n".join(text) + "\n"


def write_report(path: Path, sweep_data: dict, stored: dict, plan: Study, command: str) -> Path:
    # the commit is read before the plot rewrites its committed file
    commit = project_commit()
    plot_path = plot(path.parent / f"inversion_{PLOT_CELL}_{PLOT_PROCESS}.png", sweep_data, stored)
    path.write_text(report_text(sweep_data, stored, plan, command, plot_path, commit))
    return path
