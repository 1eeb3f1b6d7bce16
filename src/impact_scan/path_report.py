# ---------------------------------------------------------------------------
# path_report.py   Report of the path stage
# ---------------------------------------------------------------------------
import datetime

from . import capacitance
from .compare import project_commit
from .path_stage import EDGES, KIT, STAGE_MISS, VECTOR_LIMIT

TITLES = {"window": "charge over the whole edge window", "ramp": "charge while the input ramps",
          "switch": "charge until the output crosses its threshold or the ramp ends",
          "matched": "reference driver's delay and slew matched", KIT: "the kit's library"}


def signed(value: float) -> str:
    return f"{value:+.1f} %"


def row_of(rows: list[dict], design: dict, edge: str, library: str, mode: str) -> dict:
    return next(row for row in rows if (row["set"], row["design"], row["edge"], row["library"], row["mode"]) ==
                (design["set"], design["design"], edge, library, mode))


def path_text(path: dict) -> str:
    stages = " ".join(f"{stage['cell'].removeprefix('sg13g2_')} {stage['input_pin']}"
                      for stage in path["stages"])
    return f"{path['start']} to {path['end']} ({len(path['stages'])} stages: {stages})"


# ---------------------------------------------------------------------------
# Sections
# ---------------------------------------------------------------------------
def run_section(stage: dict, command: str) -> list[str]:
    return [
        "## 1. Run",
        "",
        "The report was made from the run below.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| command | `{command}` |",
        f"| corner | {stage['corner']} |",
        *[f"| written library, {name} set | `{library}` |" for name, library in stage["libraries"].items()],
        f"| written capacitance | {stage['definition']} ({TITLES[stage['definition']]}) |",
        f"| project commit | {project_commit()} |",
        f"| made | {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC |",
        "",
    ]


def design_section(stage: dict) -> list[str]:
    lines = [
        "## 2. Designs",
        "",
        "Each design was mapped onto the written library and timed by OpenSTA. Its worst path is the one",
        "below. The vectors are the assignments of the other inputs under which every node of the path",
        "switches and every stage follows its path input at the side levels both before and after the",
        "start edge. A side input that the start edge also moves (reconvergent) is allowed where it never",
        "masks the path, and a vector whose side input masks it is left out. Vectors with the same side",
        f"levels at the path's stages form one class, and at most {VECTOR_LIMIT} classes per start edge",
        "are simulated.",
        "",
        "| Design | Library | Mapped cells | Worst path | Vectors | Classes | Reconvergent vectors | Left out | "
        "Simulated (rise, fall) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for design in stage["designs"]:
        cells = ", ".join(f"{name.removeprefix('sg13g2_')} {count}" for name, count in sorted(design["cells"].items()))
        lines.append(f"| {design['design']} | {design['set']} | {cells} | {path_text(design['worst'])} | "
                     f"{design['vectors']} | "
                     f"{design['classes']} | {design['reconvergent']} | {design['masking']} | "
                     f"{design['simulated']['rise']}, {design['simulated']['fall']} |")
    return lines + [""]


def labels_of(stage: dict) -> list[str]:
    """The capacitance definitions, and the kit's library where it ships the corner."""
    return list(capacitance.DEFINITIONS) + ([KIT] if stage["kit"] else [])


def path_section(stage: dict) -> list[str]:
    labels = labels_of(stage)
    header = " | ".join(f"{label} default | {label} case" for label in labels)
    lines = [
        "## 3. Path delay",
        "",
        "The table gives the transistor-level path of the slowest simulated vector and OpenSTA's error",
        "against it along the same pins, with the default groups and with `set_case_analysis` for that",
        "vector, for the written tables under each capacitance definition and, where the kit ships the",
        "corner, for the kit's library.",
        "",
        f"| Design | Library | Start | Transistor level (ps) | {header} |",
        "|---|---|---|---|" + "---|" * (2 * len(labels)),
    ]
    for design in stage["designs"]:
        for edge in EDGES:
            transistor = design["transistor"][edge]["slowest"]["path"]
            cells = " | ".join(signed(row_of(stage["rows"], design, edge, label, mode)["error_pct"])
                               for label in labels for mode in ("default", "case"))
            lines.append(f"| {design['design']} | {design['set']} | {edge} | {transistor:.1f} | {cells} |")
    return lines + [""]


def ranking_section(stage: dict) -> list[str]:
    best, accepted = stage["ranking"][0]["definition"], stage["accepted"]
    lines = [
        "## 4. Capacitance definitions",
        "",
        "The definition that times the paths best is the one with the least greatest error magnitude under",
        "case analysis over every design, library and start edge, which leaves out the default groups' own",
        "margin.",
        "A definition that signoff's capacitance check (a factor of 1.35 against charge over swing) failed",
        "when it was written into the CI sample is listed with the items it failed, and is not written.",
        "",
        "| Definition | Greatest error, case (%) | Mean error, case (%) | Stages off by more than 5 %, case | "
        "Failed by signoff |",
        "|---|---|---|---|---|",
    ]
    for entry in stage["ranking"]:
        misses = sum(len(row["misses"]) for row in stage["rows"]
                     if row["library"] == entry["definition"] and row["mode"] == "case")
        lines.append(f"| {entry['definition']} ({TITLES[entry['definition']]}) | {entry['worst_pct']:.1f} | "
                     f"{entry['mean_pct']:.1f} | {misses} | {stage['refused'].get(entry['definition'], 'no')} |")
    verdict = ("is the written one" if accepted == stage["definition"]
               else f"is not the written one ({stage['definition']})")
    return lines + ["", f"On this run the best definition is {best}, and the best that signoff's check accepts is "
                        f"{accepted}, which {verdict}.", ""]


def stage_section(stage: dict) -> list[str]:
    labels = labels_of(stage)
    lines = [
        "## 5. Stages",
        "",
        "Each stage's delay under case analysis against the same stage at transistor level. An error",
        f"past {STAGE_MISS:.0%} is marked with an asterisk.",
        "",
    ]
    for design in stage["designs"]:
        for edge in EDGES:
            kept = design["transistor"][edge]
            moving = (f", side inputs moved by the start: {', '.join(kept['moving'])}" if kept["moving"] else "")
            lines += [f"{design['design']} on the {design['set']} library, {edge} start, vector "
                      + " ".join(f"{bit}={level}" for bit, level in kept["slowest"]["vector"].items())
                      + moving + ":",
                      "",
                      "| Stage | Cell | Arc | Edges | Transistor level (ps) | "
                      + " | ".join(labels) + " |",
                      "|---|---|---|---|---|" + "---|" * len(labels)]
            rows = [row_of(stage["rows"], design, edge, label, "case") for label in labels]
            for index, own in enumerate(rows[0]["stages"]):
                cells = []
                for row in rows:
                    item = row["stages"][index]
                    mark = "*" if abs(item["error_pct"]) > STAGE_MISS * 100 else ""
                    cells.append(f"{item['timed_ps']:.1f} ({signed(item['error_pct'])}){mark}")
                lines.append(f"| {own['instance']} | {own['cell'].removeprefix('sg13g2_')} | {own['arc']} | "
                             f"{own['edges']} | {own['transistor_ps']:.1f} | " + " | ".join(cells) + " |")
            lines.append("")
    return lines


def capacitance_section(pins: list[dict]) -> list[str]:
    if not pins:
        return ["## 6. Pin capacitances", "", "The kit ships no library at this corner to set the pins against.", ""]
    lines = [
        "## 6. Pin capacitances",
        "",
        "The rise and fall capacitances of each input pin under each definition, with the kit's own, in fF.",
        "",
        "| Cell | Pin | " + " | ".join(list(capacitance.DEFINITIONS) + [KIT]) + " |",
        "|---|---|" + "---|" * (len(capacitance.DEFINITIONS) + 1),
    ]
    for pin in pins:
        cells = " | ".join(f"{pin[label][0]:.3f} / {pin[label][1]:.3f}"
                           for label in list(capacitance.DEFINITIONS) + [KIT])
        lines.append(f"| {pin['cell']} | {pin['pin']} | {cells} |")
    return lines + [""]


def report_text(stage: dict, pins: list[dict], command: str) -> str:
    lines = [
        f"# Timed paths at {stage['corner']}",
        "",
        "This file is generated by `impact-scan path`. OpenSTA times the worst path of each small design",
        "mapped onto the written library, and the same path is simulated at transistor level with the kit's",
        "cell netlists, the same input transition and the same output load. Each error is",
        "(OpenSTA - transistor level) / transistor level.",
        "",
    ]
    lines += run_section(stage, command) + design_section(stage) + path_section(stage)
    lines += ranking_section(stage) + stage_section(stage) + capacitance_section(pins) + sdf_section(stage)
    return "\n".join(lines).rstrip() + "\n"


def sdf_section(stage: dict) -> list[str]:
    lines = [
        "## 7. SDF",
        "",
        "OpenSTA wrote the SDF of each mapped design on the written library, and a fresh OpenSTA read the",
        "library, the netlist and the SDF back without a warning. The SDF's delay of the worst path's first",
        "stage, whose input slew is the input port's own, is set against OpenSTA's report of it.",
        "",
        "| Design | Library | Stage | Arc | Output edge | SDF (ps) | OpenSTA (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    for design in stage["designs"]:
        sdf = design["sdf"]
        lines.append(f"| {design['design']} | {design['set']} | {sdf['instance']} | {sdf['arc']} | {sdf['edge']} | "
                     f"{sdf['sdf_ps']:.3f} | {sdf['sta_ps']:.3f} |")
    return lines + [""]
