# ---------------------------------------------------------------------------
# cli.py   impact-scan command line
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import (arcs, bench, budget, chains, compare, corners, corners_report, direct, fit_report, grids, inversion,
               inversion_report, kit, libraries, mapping, mc, mc_report, path_report, path_stage, peer, peer_report,
               pending, playback, runner, second_method, stages, statistical, sweep, threestate, worst)
from .corners import BUILD
from .errors import ScanError
from .files import read_json, write_json


# Stages that run sessions log each one's seconds to build/times/STAGE.sessions.tsv
SESSIONS = ("lib", "grids", "direct", "path", "peer", "bench", "sweep", "fit", "inversion", "corners", "mc",
            "figures")
JOBS_HELP = "workers (default: one per processor that this run may use)"


def library_cells(arguments) -> list[str]:
    return arguments.cells or corners.library_data()["cells"]


def command_kit(arguments) -> None:
    for name in corners.expand(arguments.corners or [arguments.corner]):
        corner = corners.corner(name)
        data = kit.read_kit(corner, library_cells(arguments), arguments.kit)
        kit.write_kit(data, kit.kit_path(corner.name))
        print(f"kit: {len(data['cells'])} cells at {corner.name} -> {kit.kit_path(corner.name)}")


def command_arcs(arguments) -> None:
    data = arcs.build_arcs(kit.load_kit(arguments.corner))
    arcs.write_arcs(data)
    count = sum(len(arc["states"]) for cell in data.values() for arc in cell["arcs"])
    print(f"arcs: {count} side states in {len(data)} cells -> {arcs.ARCS_PATH}")


def command_lib(arguments) -> None:
    sets = []
    for name in arguments.sets:
        cell_set = corners.cell_set(name)
        sets.append(dataclasses.replace(cell_set, cells=arguments.cells or cell_set.cells,
                                        corners=corners.expand(arguments.corners) if arguments.corners
                                        else cell_set.corners))
    started = time.time()
    written, spent = libraries.build(sets, arguments.jobs)
    wall = round(time.time() - started, 1)
    for path, tables in written:
        print(f"lib: {path}, {tables.name}")
    for corner_name, seconds in spent.items():
        print(f"lib: {corner_name}: {seconds['core']} core seconds in sessions of {seconds['wall']} wall seconds")
    path = write_json(BUILD / "times" / "lib.json", {"sets": arguments.sets, "wall": wall,
                                                       "workers": runner.workers_or_default(arguments.jobs),
                                                       "corners": spent})
    print(f"lib: {len(sets)} cell sets in {wall} s -> {path}")


def command_direct(arguments) -> None:
    cell_set = corners.cell_set(arguments.set)
    arc_data = arcs.load_arcs()
    missing = [name for name in cell_set.cells if name not in arc_data]
    if missing:
        raise ScanError(600, f"cells {missing} are not in the arcs stage; rerun it")
    misses = []
    for corner_name in corners.expand(arguments.corners or [arguments.corner]):
        corner = corners.corner(corner_name)
        cells = [name for name in cell_set.cells_at(corner.name) if threestate.three_state(arc_data[name])]
        path = cell_set.folder / corner.name / f"{corners.library_name(corner.name)}.lib"
        report = direct.check_library(path, cells, kit.load_kit(corner.name), arc_data, corner, arguments.jobs)
        for name, cell in report["cells"].items():
            for item in cell["items"]:
                verdict = "pass" if item["passed"] else "MISS"
                print(f"direct: {verdict} {name}/{corner.name}/{item['name']}: table {item['table_ps']:.2f} ps, "
                      f"direct run {item['direct_ps']:.2f} ps, allowed {item['allowed_ps']:.2f} ps")
                if not item["passed"]:
                    misses.append(f"{name}/{corner.name}/{item['name']}")
        print(f"direct: {len(cells)} three-state cells of {path} -> {path.parent / direct.REPORT}")
    if misses:
        raise ScanError(610, f"{len(misses)} three-state table entries miss their direct runs: {', '.join(misses)}")


def command_grids(arguments) -> None:
    """Every cell at every corner refined side by side, with their sessions in
    one pool, but for a cell that the full build leaves out at a corner."""
    arc_data = arcs.load_arcs()
    full = corners.cell_set("full")
    pairs = [(name, corners.corner(corner_name)) for corner_name in corners.expand(arguments.corners or
                                                                                  [arguments.corner])
             for name in library_cells(arguments) if name in full.cells_at(corner_name)]
    kits = {corner.name: kit.load_kit(corner.name) for _, corner in pairs}

    def refine(pair):
        name, corner = pair
        return grids.refine_cell(name, kits[corner.name]["cells"][name], arc_data[name], corner,
                                 kits[corner.name]["header"], executor=sessions)

    failures = []
    with ThreadPoolExecutor(runner.workers_or_default(arguments.jobs)) as sessions, \
            ThreadPoolExecutor(len(pairs)) as cells:
        futures = {cells.submit(refine, pair): pair for pair in pairs}
        for future in as_completed(futures):
            try:
                grid = future.result()
            except ScanError as error:
                failures.append(str(error))
                continue
            path = grids.write_grid(grid)
            last = grid["passes"][-1]
            print(f"grids: {grid['cell']} at {grid['corner']}: {len(grid['index_1'])} x {len(grid['index_2'])}, "
                  f"worst {last['worst_share_of_bound']} of the arc bound -> {path}")
    if failures:
        raise ScanError(620, f"{len(failures)} of {len(pairs)} grids failed:\n  " + "\n  ".join(failures))


def command_bench(arguments) -> None:
    names = corners.expand(arguments.corners or [arguments.corner])
    sessions = [bench.arc_session(name, arguments.cell) for name in names]
    for session in sessions:
        print(f"bench: {arguments.cell} at {session['corner']}: {session['core']:.1f} core-s", file=sys.stderr)
    build = None
    if arguments.build:
        build = bench.build_times(names, corners.cell_set("full").cells, runner.workers_or_default(arguments.jobs))
    command = f"bench --cell {arguments.cell} --corners {' '.join(names)}"
    if arguments.build:
        command += " --build" + (f" --jobs {arguments.jobs}" if arguments.jobs else "")
    text = bench.report_text(command, sessions, arguments.cell, build)
    if arguments.paired:
        cell_arcs = sessions[0]["arcs"]
        grid = sessions[0]["slews"] * sessions[0]["loads"]
        text += "\n" + bench.paired_text(bench.read_paired(Path(arguments.paired)), arguments.cell,
                                         len(cell_arcs["arcs"]) * grid, bench.written_groups(cell_arcs) * grid)
    print(text)


def command_map(arguments) -> None:
    failures = []
    for library in arguments.libraries:
        try:
            results = mapping.map_library(Path(library))
        except ScanError as error:
            print(f"map: {library}: FAILED")
            failures.append(str(error))
            continue
        for result in results:
            counts = ", ".join(f"{name} {count}" for name, count in sorted(result.cells.items()))
            print(f"map: {result.design} onto {library}: {sum(result.cells.values())} cells "
                  f"({counts}), area {result.area:g}")
    if failures:
        raise ScanError(810, f"{len(failures)} of {len(arguments.libraries)} libraries did not map:\n  "
                             + "\n  ".join(failures))


def command_path(arguments) -> None:
    started = time.time()
    designs = [Path(name) for name in arguments.designs] if arguments.designs else path_stage.timed_paths()[1]
    stage = path_stage.run(arguments.corner, arguments.sets, designs, arguments.jobs)
    seconds = time.time() - started
    path = write_json(BUILD / "paths" / stage["corner"] / f"path.{'.'.join(arguments.sets)}.json", stage)
    for design in stage["designs"]:
        for edge in path_stage.EDGES:
            transistor = design["transistor"][edge]["slowest"]["path"]
            errors = ", ".join(f"{row['library']} {row['mode']} {row['error_pct']:+.1f} %" for row in stage["rows"]
                               if (row["set"], row["design"], row["edge"]) == (design["set"], design["design"], edge)
                               and row["library"] in (stage["definition"], path_stage.KIT))
            print(f"path: {design['design']} on the {design['set']} library, {design['start']} {edge} to "
                  f"{design['end']}: transistor level {transistor:.1f} ps; OpenSTA {errors}")
    bound = path_stage.timed_path_bound()
    for row in path_stage.written_rows(stage):
        if path_stage.path_misses(row["error_pct"], bound):
            print(f"path: {path_stage.path_key(row, stage['corner'])} misses the {bound:g} % bound of every timed "
                  f"path ({row['error_pct']:+.1f} %)")
    best = stage["ranking"][0]
    for design in stage["designs"]:
        sdf = design["sdf"]
        print(f"path: SDF of {design['design']} read back; {sdf['instance']} {sdf['arc']} {sdf['edge']} "
              f"{sdf['sdf_ps']:.3f} ps in the SDF, {sdf['sta_ps']:.3f} ps in OpenSTA's report")
    print(f"path: best capacitance definition {best['definition']} (greatest case error {best['worst_pct']:.1f} %), "
          f"best accepted by signoff {stage['accepted']}, written {stage['definition']}; {len(designs)} designs "
          f"in {seconds:.0f} s -> {path}")
    if arguments.report:
        command = (f"impact-scan path --corner {stage['corner']} --sets {' '.join(stage['sets'])} "
                   f"--report {arguments.report}")
        if arguments.designs:
            command += " --designs " + " ".join(arguments.designs)
        Path(arguments.report).write_text(path_report.report_text(stage, stage["pins"], command))
        print(f"path: report -> {arguments.report}")


def command_peer(arguments) -> None:
    corner = corners.corner(arguments.corner)
    kit_data = kit.load_kit(corner.name)
    cells = library_cells(arguments)
    path = peer.FOLDER / corner.name / "peer.json"
    if arguments.no_run:
        stage = read_json(path, 1126, f"run 'impact-scan peer --corner {corner.name}'")
    else:
        stage = peer.run_stage(kit_data, cells, corner, arguments.jobs)
        write_json(path, stage)
    for name, result in stage["cells"].items():
        print(f"peer: {name}: {result.get('library') or 'FAILED ' + result['error']}")
    for name, reason in stage["refused"].items():
        print(f"peer: {name}: not run, {reason}")
    print(f"peer: {len(stage['cells'])} cells at {corner.name} in {stage['seconds']} s -> {path}")
    if arguments.report:
        own = corners.cell_set("full").folder / corner.name / f"{corners.library_name(corner.name)}.lib"
        command = f"impact-scan peer --corner {corner.name} --report {arguments.report}"
        Path(arguments.report).write_text(peer_report.report_text(stage, kit_data, own, command))
        print(f"peer: report -> {arguments.report}")


def command_compare(arguments) -> None:
    commit = compare.project_commit()
    for corner_name in corners.expand(arguments.corners or [arguments.corner]):
        path = compare.compare(corner_name, Path(arguments.config), arcs.load_arcs(), Path(arguments.out),
                               commit=commit)
        print(f"compare: kit error per arc class at {corner_name} -> {path}")


def command_budget(arguments) -> None:
    path = budget.write_report(Path(arguments.times), Path(arguments.out),
                               before_path=Path(arguments.before) if arguments.before else None)
    print(f"budget: {path}")


def sweep_stage(set_name: str, plan: sweep.Study, jobs: int | None) -> Path:
    cell_set = corners.cell_set(set_name)
    data = sweep.run(cell_set.cells, kit.load_kit(plan.reference_corner), arcs.load_arcs(), plan, jobs)
    path = sweep.write(data, sweep.sweep_path(cell_set.name))
    print(f"sweep: {len(data['arcs'])} arcs of {len(cell_set.cells)} cells over {len(plan.supplies)} supplies, "
          f"{len(plan.temperatures)} temperatures and {len(plan.processes)} processes -> {path}", file=sys.stderr)
    return path


def fit_stage(set_name: str, plan: sweep.Study, choose_m: bool = False,
              jobs: int | None = None) -> tuple[dict, dict, Path]:
    """Fit every swept arc, leave out those whose held-out points miss, and
    store the rest. With choose_m, m is searched first and written to its file."""
    sweep_file = sweep.sweep_path(set_name)
    data = sweep.read(sweep_file)
    counts = stages.arc_stages(data["arcs"])
    if choose_m:
        command = f"impact-scan fit --set {set_name} --choose-m"
        chosen = playback.choose_m(data, counts, plan, jobs)
        playback.write_m(playback.M_FILE, chosen, data, plan, command)
        print("fit: m " + ", ".join(f"{process} {entry['m']:g}" for process, entry in chosen.items())
              + f" -> {playback.M_FILE}", file=sys.stderr)
    m = playback.read_m(playback.M_FILE, data["processes"])
    kept, missed = playback.fit_all(data, plan, counts, m)
    path = playback.write_fit(playback.fit_path(set_name), kept, missed, sweep_file, data, plan, m)
    print(f"fit: {len(kept)} of {len(data['arcs'])} arcs stored -> {path}", file=sys.stderr)
    for name, entry in missed.items():
        worst = entry["held_out"]["worst_pct"]
        print(f"fit: MISS {name}: {len(entry['held_out']['misses'])} held-out points miss, worst "
              f"{worst['pct']:.1f} % ({worst['ps']:.1f} ps) at {worst['vdd']:g} V and {worst['temp']:g} C; "
              f"it is left out and must stand on {pending.PENDING.name} as study:fit:{name}", file=sys.stderr)
    return kept, missed, path


def inversion_stage(set_name: str, plan: sweep.Study, jobs: int | None) -> tuple[dict, dict, Path]:
    """Bisect every swept arc's crossing on direct runs, predict it from the
    stored fit, leave out the arcs that miss, and store the rest."""
    sweep_file, fit_file = sweep.sweep_path(set_name), playback.fit_path(set_name)
    data, stored = sweep.read(sweep_file), playback.read_fit(fit_file)
    delays = inversion.direct_delays(data, kit.load_kit(plan.reference_corner), arcs.load_arcs(), plan, jobs)
    results, missed = inversion.run(data, stored, delays, plan)
    path = inversion.write(inversion.inversion_path(set_name), results, missed, sweep_file, fit_file)
    print(f"inversion: {len(results)} of {len(data['arcs'])} arcs stored -> {path}", file=sys.stderr)
    for name, entry in missed.items():
        carried = entry.get("at_crossing")
        carried = (f"; at {carried['vdd']:.3f} V the -40 C fit is {carried['cold_pct']:+.2f} % and the 125 C fit "
                   f"{carried['hot_pct']:+.2f} % off, carried by {carried['carried_by']}") if carried else ""
        print(f"inversion: MISS {name}: bisected {inversion_supplies(entry['bisected_v'])}, predicted "
              f"{inversion_supplies(entry['predicted_v'])}, {entry['reason'] or 'off by more than 50 mV'}{carried}; "
              f"it must stand on {pending.PENDING.name} as study:inversion:{name}", file=sys.stderr)
    return results, missed, path


def inversion_supplies(supplies: list[float] | None) -> str:
    if supplies is None:
        return "nothing"
    return ", ".join(f"{vdd:.3f} V" for vdd in supplies) or "no crossing"


def command_sweep(arguments) -> None:
    sweep_stage(arguments.set, sweep.study(), arguments.jobs)


def command_fit(arguments) -> None:
    plan = sweep.study()
    kept, missed, path = fit_stage(arguments.set, plan, arguments.choose_m, arguments.jobs)
    if arguments.report:
        data = sweep.read(sweep.sweep_path(arguments.set))
        command = (f"impact-scan fit --set {arguments.set}{' --choose-m' if arguments.choose_m else ''} "
                   f"--report {arguments.report}")
        fit_report.write_report(Path(arguments.report), data, playback.read_fit(path), missed, plan, command)
        print(f"fit: report -> {arguments.report}", file=sys.stderr)


def command_inversion(arguments) -> None:
    plan = sweep.study()
    results, missed, path = inversion_stage(arguments.set, plan, arguments.jobs)
    if arguments.report:
        command = f"impact-scan inversion --set {arguments.set} --report {arguments.report}"
        inversion_report.write_report(Path(arguments.report), sweep.read(sweep.sweep_path(arguments.set)),
                                      inversion.read(path), plan, command)
        print(f"inversion: report -> {arguments.report}", file=sys.stderr)


def reduced_libraries(set_name: str, jobs: int | None) -> tuple[dict[str, Path], list[str]]:
    """The set's libraries at both reduced-supply corners, rebuilt through the
    deck cache so that a figure never reads a stale build, and the cells that
    both hold. A cell left out at either corner stands on the pending list."""
    cell_set = dataclasses.replace(corners.cell_set(set_name), corners=[worst.COLD, worst.HOT])
    written, _ = libraries.build([cell_set], jobs)
    held = [name for name in cell_set.cells_at(worst.COLD) if name in cell_set.cells_at(worst.HOT)]
    return {corner: path for corner, (path, _) in zip(cell_set.corners, written)}, held


def command_corners(arguments) -> None:
    plan = sweep.study()
    cell_set = corners.cell_set(arguments.set)
    sweep_file = sweep_stage(arguments.set, plan, arguments.jobs)
    data = sweep.read(sweep_file)
    named = worst.name_arcs(data, *reduced_libraries(arguments.set, arguments.jobs))
    found = worst.figures(named)
    for name, entry in named.items():
        print(f"corners: {name}: {entry['named']} named worst, the sweep's slower at 0.90 V is {entry['swept']}")
    print(f"corners: {found['library_worst']} is slower for most arcs; {found['worst_corner_disagreements']} "
          f"of {found['arcs']} arcs disagree with the sweep")
    if arguments.report:
        known = corners.corners()
        every = {name: cell_set.folder / name / f"{corners.library_name(name)}.lib" for name in cell_set.corners}
        slow_arcs = list(named)
        delays = worst.reference_delays(data, every, slow_arcs)
        command = f"impact-scan corners --set {arguments.set} --report {arguments.report}"
        Path(arguments.report).write_text(corners_report.report_text(
            data, named, delays, {name: known[name] for name in cell_set.corners}, command))
        print(f"corners: report -> {arguments.report}")


def figures_path(set_name: str, jobs: int | None) -> None:
    """Rerun the path stage through the deck cache at every corner it times and
    print OpenSTA's worst path error against the transistor level, for the
    locked row's design and corner and over every timed path not listed."""
    names, designs, locked = path_stage.timed_paths()
    stages = {name: path_stage.run(name, [set_name], designs, jobs) for name in names}
    bound = path_stage.timed_path_bound()
    worst = path_stage.worst_path_error(stages[locked["corner"]], locked["designs"])
    print(f"figures: {worst['design']} {worst['edge']} start on {worst['library']} at {locked['corner']}: OpenSTA "
          f"{worst['timed_ps']:.1f} ps, transistor level {worst['transistor_ps']:.1f} ps", file=sys.stderr)
    for item in worst["stages"]:
        print(f"figures:   {item['instance']} {item['cell']} {item['arc']} {item['edges']}: OpenSTA "
              f"{item['timed_ps']:.1f} ps, transistor level {item['transistor_ps']:.1f} ps", file=sys.stderr)
    if path_stage.path_misses(worst["error_pct"], bound):
        print(f"figures: the path misses its bound; stages off by more than {path_stage.STAGE_MISS:.0%}: "
              + (", ".join(f"{item['instance']} {item['error_pct']:+.1f} %" for item in worst["misses"]) or "none"),
              file=sys.stderr)
    judged = path_stage.judge_paths(list(stages.values()), path_stage.listed_paths(pending.read_rows(), set_name),
                                    bound)
    for key, row in judged["paths"].items():
        verdict = ("listed miss" if key in judged["listed"] else
                   "miss" if key in judged["misses"] else "within bound")
        print(f"figures: path {key}: OpenSTA {row['timed_ps']:.1f} ps, transistor level {row['transistor_ps']:.1f} ps, "
              f"{row['error_pct']:+.1f} %, {verdict}", file=sys.stderr)
    print(f"worst_path_error_pct = {abs(worst['error_pct']):.6g}")
    print(f"worst_path_sta_ps = {worst['timed_ps']:.6g}")
    print(f"worst_path_transistor_ps = {worst['transistor_ps']:.6g}")
    print(f"every_path_error_pct = {judged['worst_pct']:.6g}")
    print(f"every_path_judged = {len(judged['judged'])}")


def mc_stage(set_name: str, jobs: int | None) -> tuple[dict, Path]:
    """Read the kit's statistical sections, run every seed of both variations,
    the corner processes and the second method, and store the samples."""
    plan = mc.plan()
    cells = corners.cell_set(set_name).cells
    kit_data, arc_data = kit.load_kit(plan.reference_corner), arcs.load_arcs()
    read = statistical.read_sections(corners.kit_file("models"), [plan.sections[name] for name in mc.VARIATIONS],
                                     plan.not_parsed, plan.least_relative_spread)
    parameters = {name: read[plan.sections[name]] for name in mc.VARIATIONS}
    data = mc.run(cells, kit_data, arc_data, plan, jobs, set_name)
    second = second_method.decks(kit_data, arc_data, parameters, plan)
    variations = list(second["decks"])
    *results, draws = runner.run_all([second["decks"][name][1] for name in variations]
                                     + [mc.draws_deck(parameters["global"], plan)], workers=jobs)
    predictions = {name: second_method.predict(rows, second["decks"][name][0])
                   for name, rows in zip(variations, results)}
    data["draws"] = draws
    data["parameters"] = second_method.parameter_records(parameters, second["devices"])
    data["second_method"] = {"predictions": predictions,
                             "agreement": second_method.compare(predictions, data, second["instance"], plan),
                             "bound_pct": plan.second_bound_pct, "devices": second["devices"]}
    path = mc.write(data, mc.mc_path(set_name))
    print(f"mc: {len(data['arcs'])} arcs, {plan.samples} samples of seeds {list(plan.seeds)}, global and local "
          f"-> {path}", file=sys.stderr)
    return mc.read(path), path


def command_mc(arguments) -> None:
    data, path = mc_stage(arguments.set, arguments.jobs)
    found = mc.figures(data)
    for kind, entry in found["classes"].items():
        print(f"mc: second seed, {kind}: worst {entry['arc']} {entry['difference_ps']:.3f} ps "
              f"(expected spread {entry['expected_ps']:.3f} ps)")
    for arc, entry in mc.corner_placements(data).items():
        if entry["slower_than_slow"] or entry["faster_than_fast"]:
            print(f"mc: {arc}: {entry['slower_than_slow']} samples slower than ss, {entry['faster_than_fast']} "
                  "faster than ff")
    for name, entry in data["second_method"]["agreement"].items():
        print(f"mc: second method {name}: {entry['predicted_ps']:.3f} ps predicted, {entry['sampled_ps']:.3f} ps "
              f"sampled, {entry['error_pct']:+.1f} %")
    layout = mc.chain_layout(mc.plan())
    for name, entry in data["chains"].items():
        law = chains.law(entry["crossings"], layout)
        ratios = ", ".join(f"{count} stages {item['ratio']:.3f}" for count, item in law["lengths"].items() if count > 1)
        print(f"mc: {name}: gate sigma {law['gate_sigma'] * 1e12:.3f} ps, path over the law's sigma {ratios}, "
              f"rho {law['rho']:.3f}, {law['trend_violations']} trend violations")
    mc.check_listed(data, pending.read_rows())
    if arguments.report:
        command = f"impact-scan mc --set {arguments.set} --report {arguments.report}"
        mc_report.write_report(Path(arguments.report), data, mc.plan(), command)
        print(f"mc: report -> {arguments.report}")


def command_figures(arguments) -> None:
    """Rerun the study's stages through the deck cache, then print its figures
    from the stored files as name = value lines."""
    if arguments.study == "path":
        figures_path(arguments.set, arguments.jobs)
        return
    if arguments.study == "mc":
        data, _ = mc_stage(arguments.set, arguments.jobs)
        mc.check_listed(data, pending.read_rows())
        found = mc.figures(data)
        print(f"figures: worst class {found['worst_class']}, {found['classes'][found['worst_class']]['arc']}",
              file=sys.stderr)
        print(f"second_seed_worst_ps = {found['second_seed_worst_ps']:.6g}")
        law = mc.law_figures(data, mc.plan())
        print(f"figures: square-root law from {law['run']}, gate sigma {law['law']['gate_sigma'] * 1e12:.3f} ps",
              file=sys.stderr)
        for name, value in law["printed"].items():
            print(f"{name} = {value:.6g}")
        return
    plan = sweep.study()
    sweep_file = sweep_stage(arguments.set, plan, arguments.jobs)
    if arguments.study == "corners":
        held = reduced_libraries(arguments.set, arguments.jobs)
        found = worst.figures(worst.name_arcs(sweep.read(sweep_file), *held))
        print(f"figures: {found['library_worst']} is slower for most of {found['arcs']} arcs", file=sys.stderr)
        print(f"worst_corner_disagreements = {found['worst_corner_disagreements']}")
        return
    _, _, fit_file = fit_stage(arguments.set, plan)
    rows = pending.read_rows()
    if arguments.study == "fit":
        found = playback.figures(fit_file, sweep_file, sweep.read(sweep_file), plan, rows)
        names = ("held_out_misses", "held_out_worst_pct", "held_out_worst_ps")
        print(f"figures: {found['arcs']} stored arcs, {found['held_out_points']} held-out points", file=sys.stderr)
    else:
        _, _, path = inversion_stage(arguments.set, plan, arguments.jobs)
        found = inversion.figures(path, playback.read_fit(fit_file), sweep.read(sweep_file), plan, rows)
        names = ("worst_difference_mv", "arcs_with_inversion", "arcs_without_inversion")
        print(f"figures: worst difference at {found['worst_arc']}", file=sys.stderr)
    for name in names:
        print(f"{name} = {found[name]:.6g}")


def command_pending(arguments) -> None:
    rows = pending.check(Path(arguments.config))
    print(f"pending: {len(rows)} rows in {pending.PENDING}")
    for row in rows:
        print(f"  {row.key:58} {row.reason}")


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="impact-scan")
    commands = top.add_subparsers(dest="command", required=True)
    default_corner = corners.library_data()["corner"]

    def stage(name: str, text: str, run, cells: bool = False, jobs: bool = False):
        command = commands.add_parser(name, help=text)
        command.add_argument("--corner", default=default_corner)
        if cells:
            command.add_argument("--cells", nargs="*")
        if jobs:
            command.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
        command.set_defaults(run=run)
        return command

    command = stage("kit", "read the kit's header, grids, pins and areas", command_kit, cells=True)
    command.add_argument("--kit", default=None)
    command.add_argument("--corners", nargs="+", help="corners, or 'shipped', in place of --corner")
    stage("arcs", "derive arcs and side states from cell functions", command_arcs)
    command = stage("grids", "refine the index grids against midpoint runs", command_grids, cells=True, jobs=True)
    command.add_argument("--corners", nargs="+", help="corners, or 'shipped', in place of --corner")
    command = commands.add_parser("lib", help="characterise cell sets at their corners in one pool and write Liberty")
    command.add_argument("--sets", nargs="+", default=["sample"], help="cell sets of data/library.toml")
    command.add_argument("--corners", nargs="+", help="corners, or 'shipped', in place of each set's own")
    command.add_argument("--cells", nargs="*", help="cells in place of each set's own")
    command.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    command.set_defaults(run=command_lib)
    command = stage("direct", "check written three-state tables against direct runs", command_direct, jobs=True)
    command.add_argument("--set", default="threestate", help="cell set of data/library.toml (default: threestate)")
    command.add_argument("--corners", nargs="+", help="corners, or 'shipped', in place of --corner")
    command = stage("bench", "time one uncached arc session per corner, and the build", command_bench, jobs=True)
    command.add_argument("--cell", default="sg13g2_a21oi_1")
    command.add_argument("--corners", nargs="+", help="corners (default: --corner)")
    command.add_argument("--build", action="store_true", help="also time the full build of the corners")
    command.add_argument("--paired", default=None, help="figure rows of a paired run against CharLib")

    command = commands.add_parser("map", help="map the small designs onto written libraries with Yosys")
    command.add_argument("libraries", nargs="+")
    command.set_defaults(run=command_map)

    command = stage("path", "time small designs with OpenSTA against transistor-level runs", command_path, jobs=True)
    command.add_argument("--sets", nargs="+", default=["sample"],
                         help="cell sets of data/library.toml (default: sample)")
    command.add_argument("--designs", nargs="*", help="designs (default: those of data/library.toml)")
    command.add_argument("--report", default=None, help="write the Markdown report here")

    command = stage("peer", "run CharLib on the same cells, grid and corner", command_peer, cells=True, jobs=True)
    command.add_argument("--report", default=None, help="write the Markdown report here")
    command.add_argument("--no-run", action="store_true", help="report on the last run of the corner")

    command = stage("compare", "kit error per arc class from signoff's output", command_compare)
    command.add_argument("--corners", nargs="+", help="corners, or 'shipped', in place of --corner")
    command.add_argument("--config", default="signoff/impact_scan_full.toml")
    command.add_argument("--out", default="reports")

    command = commands.add_parser("budget", help="CI stage times against the budget")
    command.add_argument("--times", default="build/ci/times.tsv")
    command.add_argument("--out", default="build/ci/ci_budget.md")
    command.add_argument("--before", default=None, help="stage times of an earlier run, shown beside")
    command.set_defaults(run=command_budget)

    command = commands.add_parser("sweep", help="sweep every arc over supply, temperature and process")
    command.add_argument("--set", default="sample", help="cell set of data/library.toml (default: sample)")
    command.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    command.set_defaults(run=command_sweep)

    command = commands.add_parser("fit", help="fit the stored and the chapter's delay form per arc and play back "
                                              "held-out points")
    command.add_argument("--set", default="sample", help="cell set of data/library.toml (default: sample)")
    command.add_argument("--report", default=None, help="write the Markdown report here")
    command.add_argument("--choose-m", action="store_true",
                         help="search m on the fitted points first and write data/fit_m.toml")
    command.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    command.set_defaults(run=command_fit)

    command = commands.add_parser("inversion", help="bisect and predict each arc's temperature-inversion supply")
    command.add_argument("--set", default="sample", help="cell set of data/library.toml (default: sample)")
    command.add_argument("--report", default=None, help="write the Markdown report here")
    command.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    command.set_defaults(run=command_inversion)

    command = commands.add_parser("corners", help="name the worst reduced-supply corner per arc")
    command.add_argument("--set", default="sample", help="cell set of data/library.toml (default: sample)")
    command.add_argument("--report", default=None, help="write the Markdown report here")
    command.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    command.set_defaults(run=command_corners)

    command = commands.add_parser("mc", help="Monte Carlo of every arc, global and local, with a second seed")
    command.add_argument("--set", default="sample", help="cell set of data/library.toml (default: sample)")
    command.add_argument("--report", default=None, help="write the Markdown report here")
    command.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    command.set_defaults(run=command_mc)

    command = commands.add_parser("figures", help="rerun a study through the cache and print its figures")
    command.add_argument("study", choices=["fit", "inversion", "corners", "path", "mc"])
    command.add_argument("--set", default="sample", help="cell set of data/library.toml (default: sample)")
    command.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    command.set_defaults(run=command_figures)

    command = commands.add_parser("pending", help="print the pending list and refuse rows that may not stand")
    command.add_argument("--config", default="signoff/impact_scan.toml")
    command.set_defaults(run=command_pending)
    return top


def main(argv: list[str] | None = None) -> int:
    try:
        arguments = parser().parse_args(argv)
        log = BUILD / "times" / f"{arguments.command}.sessions.tsv" if arguments.command in SESSIONS else None
        with runner.stage(arguments.command, log):
            arguments.run(arguments)
    except ScanError as error:
        print(f"impact-scan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
