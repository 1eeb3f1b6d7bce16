# ---------------------------------------------------------------------------
# fit_report.py   Report of the delay fit and its plots
# ---------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from . import fit, playback, stage_fit  # noqa: E402
from .compare import project_commit  # noqa: E402
from .sweep import Study, delays_at  # noqa: E402

# arcs drawn at the slow process: sg13g2_a21oi_1 A1 and sg13g2_buf_8 A, both output edges
PLOTS = (("sg13g2_a21oi_1", "A1"), ("sg13g2_buf_8", "A"))
PLOT_PROCESS = "ss"
CHAPTER_PLOT = "fit_chapter_error_m40C.png"
CHAPTER_ARCS = 6            # worst arcs of the chapter's form drawn against supply
CHAPTER_TEMP = -40.0


def b_per_ns(ln_b: float) -> float:
    """b with the delay in ns, in V^(1-a) per ns."""
    return math.exp(ln_b) * 1e-9


def at(point: dict) -> str:
    return f"{point['vdd']:g} V, {point['temp']:g} C"


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def held_out_rows(results: dict, chapter: dict, counts: dict, kept: set[str]) -> list[str]:
    rows = ["| Arc | Stages | Terms | Worst (%) | At | Worst (ps) | At | Misses | Stored | Chapter's form (%) |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for name, result in results.items():
        pct, ps = result["worst_pct"], result["worst_ps"]
        stages, terms = counts[name]
        rows.append(f"| {name} | {stages} | {terms} | {pct['pct']:.2f} | {at(pct)} | {ps['ps']:.2f} | {at(ps)} | "
                    f"{len(result['misses'])} | {'yes' if name in kept else 'no, left out'} | "
                    f"{chapter[name]['worst_pct']['pct']:.2f} |")
    return rows


def highest_miss(result: dict, temp: float) -> float | None:
    supplies = [point["vdd"] for point in result["misses"] if point["temp"] == temp]
    return max(supplies) if supplies else None


def chapter_rows(chapter: dict) -> list[str]:
    rows = ["| Arc | Worst (%) | At | Misses | Highest missed supply at -40 C (V) |", "|---|---|---|---|---|"]
    for name, result in chapter.items():
        highest = highest_miss(result, CHAPTER_TEMP)
        rows.append(f"| {name} | {result['worst_pct']['pct']:.2f} | {at(result['worst_pct'])} | "
                    f"{len(result['misses'])} | {'none' if highest is None else f'{highest:g}'} |")
    return rows


def m_rows(m_file: Path, chosen: dict[str, float], processes: list[str]) -> list[str]:
    data = tomllib.loads(m_file.read_text())
    values = sorted({float(m) for process in processes for m in data["rms_pct"][process]})
    rows = ["| m | " + " | ".join(f"RMS at {process} (%)" for process in processes) + " |",
            "|---|" + "---|" * len(processes)]
    for value in values:
        cells = []
        for process in processes:
            rms = data["rms_pct"][process].get(f"{value:g}")
            text = "" if rms is None else f"{rms:.3f}"
            cells.append(f"**{text}**" if value == chosen[process] else text)
        rows.append(f"| {value:g} | " + " | ".join(cells) + " |")
    return rows


def parameter_rows(models: dict[str, stage_fit.Model], left_out: set[str]) -> list[str]:
    rows = ["| Arc | T (C) | a | b1 (V^(1-a)/ns) | Vt1 (V) | b2 (V^(1-a)/ns) | Vt2 (V) | Stored |",
            "|---|---|---|---|---|---|---|---|"]
    for name, model in models.items():
        for temp, params in sorted(model.fits.items()):
            a, ln_b, vt = stage_fit.unpack(params)
            second = (f"{b_per_ns(ln_b[1]):.5g} | {vt[1]:.4f}" if len(ln_b) > 1 else " | ")
            rows.append(f"| {name} | {temp:g} | {a:.4f} | {b_per_ns(ln_b[0]):.5g} | {vt[0]:.4f} | {second} | "
                        f"{'no, left out' if name in left_out else 'yes'} |")
    return rows


def two_term_bounds(models: dict[str, stage_fit.Model]) -> tuple[int, int, int]:
    """Two-term arcs, and those with a Vt below zero or at the highest supply at some temperature."""
    two = [model for model in models.values() if model.terms == 2]
    below = sum(1 for model in two if any(vt < 0 for params in model.fits.values() for vt in params[2::2]))
    top = sum(1 for model in two if any(vt >= model.vdd[1] - 1e-6 for params in model.fits.values()
                                        for vt in params[2::2]))
    return len(two), below, top


def linear_rows(sweep: dict, models: dict, left_out: set[str]) -> list[str]:
    rows = ["| Arc | T (C) | VDD (V) | Direct (ps) | Straight line (%) | Fit (%) |", "|---|---|---|---|---|---|"]
    for name, arc in sweep["arcs"].items():
        for row in playback.linear_scaling(arc, sweep["supplies"], models[name]):
            fitted = f"{row['fit_pct']:+.2f}" + (" (left out)" if name in left_out else "")
            rows.append(f"| {name} | {row['temp']:g} | {row['vdd']:g} | {row['direct_s'] * 1e12:.2f} | "
                        f"{row['linear_pct']:+.2f} | {fitted} |")
    return rows


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
def plot_arc(path: Path, name: str, arc: dict, supplies: list[float], model, left_out: bool,
             plan: Study) -> Path:
    figure, axes = pyplot.subplots(figsize=(6.4, 4.4), dpi=100)
    low, high = plan.domain["vdd"]
    grid = [low + (high - low) * index / 200 for index in range(201)]
    for temp in plan.temperatures:
        direct = delays_at(arc, supplies, temp)
        line, = axes.plot(list(direct), [delay * 1e9 for delay in direct.values()], "o", markersize=3,
                          label=f"{temp:g} C")
        axes.plot(grid, [model.delay(vdd, temp) * 1e9 for vdd in grid], "--" if left_out else "-", linewidth=1,
                  color=line.get_color())
    axes.set_yscale("log")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("delay (ns)")
    axes.set_title(f"{name}: runs (points) and stored form (lines" + (", left out)" if left_out else ")"),
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return save_figure(figure, path)


def worst_chapter_arcs(chapter: dict, count: int = CHAPTER_ARCS) -> list[str]:
    """The arcs of the greatest held-out error of the chapter's form; the first of equals."""
    ranked = sorted(chapter, key=lambda name: -chapter[name]["worst_pct"]["pct"])
    return ranked[:count]


def plot_chapter(path: Path, names: list[str], sweep: dict, models: dict, plan: Study) -> Path:
    """Error of the chapter's form against supply at -40 C: open marks at
    held-out supplies, filled at fitted ones."""
    figure, axes = pyplot.subplots(figsize=(6.4, 4.4), dpi=100)
    for name in names:
        direct = delays_at(sweep["arcs"][name], sweep["supplies"], CHAPTER_TEMP)
        supplies = sorted(direct)
        errors = [(models[name].delay(vdd, CHAPTER_TEMP) / direct[vdd] - 1) * 100 for vdd in supplies]
        line, = axes.plot(supplies, errors, "-", linewidth=1, label=name)
        held = [(vdd, error) for vdd, error in zip(supplies, errors) if vdd not in plan.fit_supplies]
        axes.plot([vdd for vdd, _ in held], [error for _, error in held], "o", markersize=3, fillstyle="none",
                  color=line.get_color())
    for bound in (plan.held_out_pct, -plan.held_out_pct):
        axes.axhline(bound, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("fit against direct run (%)")
    axes.set_title("Chapter's form at -40 C, worst arcs (open marks held out)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6)
    return save_figure(figure, path)


def save_figure(figure, path: Path) -> Path:
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


def plot_names(sweep: dict) -> list[str]:
    return [name for name, arc in sweep["arcs"].items()
            if (arc["cell"], arc["pin"]) in PLOTS and arc["process"] == PLOT_PROCESS]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def run_rows(sweep: dict, stored: dict, counts: dict, chapter: dict, plan: Study) -> list[str]:
    terms = [count[1] for count in counts.values()]
    clean = sum(1 for result in chapter.values() if not result["misses"])
    return [
        "| Figure | Value |", "|---|---|",
        f"| sweep | {sweep['run']}, {len(sweep['cells'])} cells ({', '.join(sweep['cells'])}) |",
        f"| fit | {stored['run']} |",
        f"| supplies | {len(sweep['supplies'])}, {min(sweep['supplies']):g} to {max(sweep['supplies']):g} V |",
        f"| temperatures | {', '.join(f'{temp:g}' for temp in sweep['temperatures'])} C |",
        f"| processes | {', '.join(sweep['processes'])} |",
        f"| fitted | {', '.join(f'{vdd:g}' for vdd in plan.fit_supplies)} V at "
        f"{', '.join(f'{temp:g}' for temp in plan.fit_temperatures)} C |",
        f"| held out | every other supply and temperature, {len(playback.held_out_points(plan))} points an arc |",
        f"| bound | {plan.held_out_pct:g} % or {plan.held_out_ps:g} ps |",
        f"| m | {', '.join(f'{process} {value:g}' for process, value in stored['m'].items())} "
        f"({stored['m_file']['path']}) |",
        f"| arcs of one term | {terms.count(1)} |",
        f"| arcs of two terms | {terms.count(2)} |",
        f"| arcs stored | {len(stored['models'])} of {len(sweep['arcs'])} |",
        f"| chapter's form, arcs without a held-out miss | {clean} of {len(chapter)} |",
        f"| arcs not swept | {', '.join(sweep['left_out']) or 'none'} |"]


def report_text(sweep: dict, stored: dict, results: dict, missed: dict, chapter: dict, plan: Study,
                command: str, plots: list[Path], m_file: Path, commit: str) -> str:
    models = {name: stored["models"].get(name)
              or stage_fit.Model(missed[name], plan.domain, stored["m"][missed[name]["process"]], name)
              for name in sweep["arcs"]}
    counts = {name: (missed[name]["stages"], missed[name]["terms"]) if name in missed
              else (stored["arcs"][name]["stages"], stored["arcs"][name]["terms"]) for name in sweep["arcs"]}
    worst_chapter = max(result["worst_pct"]["pct"] for result in chapter.values())
    two_terms, below_zero, at_top = two_term_bounds(models)
    text = [
        "# Delay against supply and temperature", "",
        f"This file is generated by `{command}` at commit {commit}. It fits the stored form",
        f"{stage_fit.FORM}, with phi_t = kT/q, to every swept arc, one term for each channel-connected",
        "stage that the arc's path crosses in the kit's netlist under its side state (one term for one",
        "stage, two for more), and plays the stored fit back at the held-out points. Beside it the",
        f"chapter's form {fit.FORM} is fitted to the same points and played back the same way; it",
        "decides nothing that is stored.", "",
        "## 1. Run", "",
        "The sweep and the fit that this report reads are these.", "",
        *run_rows(sweep, stored, counts, chapter, plan), "",
        "## 2. Held-out points", "",
        "Each swept arc's held-out points against their direct runs follow for the stored form, with the",
        "worst error of the chapter's form in the last column. An arc whose stored form misses is left",
        "out of the stored fit and stands on the pending list.", "",
        *held_out_rows(results, chapter, counts, set(stored["models"])), "",
        "## 3. Arcs left out", "",
    ]
    if missed:
        text += ["The arcs below missed at held-out points and stand on the pending list.", "",
                 "| Arc | Terms | Misses | Worst (%) | Worst (ps) | At |", "|---|---|---|---|---|---|"]
        for name, entry in missed.items():
            worst = entry["held_out"]["worst_pct"]
            text.append(f"| {name} | {entry['terms']} | {len(entry['held_out']['misses'])} | {worst['pct']:.2f} | "
                        f"{worst['ps']:.2f} | {at(worst)} |")
    else:
        text.append("No arc missed, so every swept arc is stored.")
    text += ["", "## 4. The chapter's form", "",
             "The chapter's form, with a, ln b and Vt quadratic in temperature through the three fitted",
             f"temperatures, is fitted to every swept arc. Its worst held-out error is {worst_chapter:.2f} %. The",
             "table gives each arc's worst held-out error and the highest supply at which it misses at",
             "-40 C, where the form breaks first; the plot draws the error against supply at -40 C for the",
             f"{CHAPTER_ARCS} worst arcs.", "",
             *chapter_rows(chapter), "",
             f"![{Path(CHAPTER_PLOT).stem}]({CHAPTER_PLOT})", "",
             "## 5. m", "",
             "m is one value per process, the one of least RMS relative residual over every fitted point",
             "of every swept arc of that process, with each arc fitted afresh at each m. No held-out point",
             f"enters. The search and its result are kept in `{stored['m_file']['path']}`; the chosen m is",
             "in bold.", "",
             *m_rows(m_file, stored["m"], sweep["processes"]), "",
             "## 6. Temperature", "",
             "Each fitted temperature gets a fit of its own, and ln t at each supply is the quadratic",
             "through the three fitted temperatures. With two terms the split of the delay between the",
             "stages is not unique at one temperature, so neighbouring temperatures can settle on unlike",
             "splits; a quadratic through each coefficient would then blend unlike fits, while ln t is a",
             "property of the arc itself. Every fit runs on fitted points alone.", "",
             "## 7. Coefficients", "",
             "a, b and Vt of each arc at the fitted temperatures follow, those of a left-out arc from its fit",
             "in memory. b1 and Vt1 belong to the stage of the lower Vt. With two terms the coefficients",
             f"describe the curve rather than a device: of the {two_terms} two-term arcs, {below_zero} carry a Vt "
             "below zero at",
             f"some fitted temperature and {at_top} one at the highest supply, a stage that stays subthreshold",
             "over the domain.", "",
             *parameter_rows(models, set(missed)), "",
             "## 8. Straight-line scaling in supply", "",
             "The delay at 0.90 V and 1.08 V predicted by a straight line between the process's two shipped",
             "supplies (tt at 25 C: 1.20 and 1.50 V; ss at 125 C: 1.08 and 1.35 V, extrapolated below) is set",
             "against the direct run, beside the stored form's error at the same point. At ss 1.08 V is one",
             "end of the line, so its straight-line error is zero.", "",
             *linear_rows(sweep, models, set(missed)), "",
             "## 9. Plots", "",
             "Delay against supply at the five temperatures, at the slow process. A dashed line is the stored",
             "form in memory of an arc that is left out.", ""]
    text += [f"![{path.stem}]({path.name})" for path in plots]
    return "\n".join(text) + "\n"


def write_report(path: Path, sweep: dict, stored: dict, missed: dict, plan: Study, command: str,
                 m_file: Path = playback.M_FILE) -> Path:
    # the commit is read before the plots rewrite their committed files
    commit = project_commit()
    results = {}
    for name in sweep["arcs"]:
        if name in missed:
            results[name] = missed[name]["held_out"]
        else:
            results[name] = playback.play_back(stored["models"][name], sweep["arcs"][name], sweep["supplies"], plan)
    chapter_models = playback.chapter_models(stored, plan)
    chapter = {name: playback.play_back(chapter_models[name], sweep["arcs"][name], sweep["supplies"], plan)
               for name in sweep["arcs"]}
    plot_chapter(path.parent / CHAPTER_PLOT, worst_chapter_arcs(chapter), sweep, chapter_models, plan)
    plots = []
    for name in plot_names(sweep):
        cell, pin, _, edge, process = name.split("/")
        model = stored["models"].get(name) or stage_fit.Model(missed[name], plan.domain, stored["m"][process], name)
        plots.append(plot_arc(path.parent / f"fit_{cell}_{pin}_{edge}_{process}.png", name, sweep["arcs"][name],
                              sweep["supplies"], model, name in missed, plan))
    path.write_text(report_text(sweep, stored, results, missed, chapter, plan, command, plots, m_file, commit))
    return path
