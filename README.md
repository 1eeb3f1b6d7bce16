# impact-scan

impact-scan characterises sg13g2 standard cells of the ihp-sg13g2 kit with ngspice and writes
Liberty (NLDM) files that OpenSTA and Yosys read, one per corner. It is the measurement base of a
study that sets the variation methods of the chapter *Sources of Variation* side by side on the
same cells: kit corners, supply and temperature sweeps, and global against local Monte Carlo.
Every number in its output comes from its own ngspice runs on the kit's schematic cell netlists,
which carry no layout parasitics, so the tables hold none. No table is copied from a shipped
library.

## 1. Set-up

On a fresh machine the whole set-up is these two commands, run from the project's root:

    $ make lib
    $ make test

`make lib` builds the two CI samples: four cells at every corner, the six shipped ones and the two
reduced-supply ones, under `build/lib/CORNER/`, and five cells, with the three-state cell, at
typ_1p20V_25C under `build/threestate/`. `make test`
runs the unit tests. Both create the virtual environment `.venv` from `requirements.lock` on first
use.

`make all` builds every cell of the full build at all eight corners under `build/full/`, and
`make signoff-full` signs it off with `signoff/impact_scan_full.toml` and writes the kit error per
arc class to `reports/`. Both run outside CI.

The tools below must be on the path. The project installs none of them.

| Tool | Use |
|---|---|
| ngspice (45) | every simulation |
| OpenSTA (`sta`) | reads the written Liberty during sign-off, and times the small designs' paths (`tcl/path.tcl`) |
| Yosys (with ABC) | maps the small designs onto every written library, and reads the Liberty during sign-off |
| `signoff` | the project's sign-off |

`signoff run signoff/impact_scan.toml` is the project's sign-off. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
`signoff/pending`, which is the one list of unmet items.

`PDK_ROOT` must name the folder that holds `ihp-sg13g2` (`/opt/pdk` on this machine). Every
ngspice run sets `PDK=ihp-sg13g2` itself, because the machine's default `PDK` names another kit.

## 2. Stages

Each stage reads the output of the one before it and can be rerun alone. A corner argument takes
`shipped` for the six corners with a kit Liberty. The `Makefile` chains the stages, and `CORNERS`
sets the corners of the full build (default `shipped`).

| Stage | Command | Writes |
|---|---|---|
| kit | `impact-scan kit --corners C ...` | `build/kit/C.json`: header, thresholds, units, templates, pins, functions, areas and index grids |
| arcs | `impact-scan arcs` | `build/arcs.json`: arcs, side states, senses, `when` and `sdf_cond` |
| grids | `impact-scan grids --corners C ...` | `grids/CELL.C.json`: refined index grids (committed) |
| lib | `impact-scan lib [--sets S ...] [--corners C ...]` | for each cell set of `data/library.toml` at each of its corners, `build/FOLDER/C/impact_scan_C.lib` with its tables as JSON; every session of the call runs in one pool |
| direct | `impact-scan direct --set S --corners C ...` | `direct.json` beside the library: its three-state tables against direct runs at their external loads |
| map | `impact-scan map LIB ...` | mapped cell counts of each small design on each library (`make map` maps every built one) |
| path | `impact-scan path --corner C [--sets sample full] [--designs D ...] [--report F]` | `build/paths/C/`: OpenSTA's worst path of each small design against a transistor-level run, and the SDF read back (`make path-report` and `make path-cold-report` write `reports/path_typ_1p20V_25C.md` and `reports/path_low_power_cold.md`) |
| bench | `impact-scan bench --corners C ... --cell CELL [--build] [--jobs N] [--paired F]` | core seconds per grid point at each corner, the full build's wall and core seconds from an empty cache and its wall seconds unchanged, and the paired figures against CharLib of file F (`make benchmark` writes `reports/benchmark.md`) |
| peer | `impact-scan peer --corner C [--report F]` | `build/peer/C/`: CharLib's Liberty of each combinational cell (`make peer` writes `reports/charlib_typ_1p20V_25C.md`) |
| compare | `impact-scan compare --corners C ... --config F` | `reports/reference_C.md` and a histogram per arc class from signoff's output of configuration F |
| budget | `impact-scan budget [--before F]` | `build/ci/ci_budget.md`: wall time of each stage of `.ci/run` against `data/budget.toml`, beside an earlier run's stage times F, and the core seconds of each corner |
| sweep | `impact-scan sweep --set S` | `build/sweep/S/sweep.json`: every arc's delay over supply, temperature and process (section 11) |
| fit | `impact-scan fit --set S [--choose-m] [--report F]` | `build/fit/S/fit.json`: the stored delay fit of every arc whose held-out points pass, and the chapter's form of every arc; with `--choose-m`, m first (`data/fit_m.toml`, committed; `make fit-report` writes it and `reports/fit.md`) |
| inversion | `impact-scan inversion --set S [--report F]` | `build/inversion/S/inversion.json`: each arc's bisected and predicted inversion supply (`make inversion-report` writes `reports/inversion.md`) |
| corners | `impact-scan corners --set S [--report F]` | the slower reduced-supply corner per arc from the written libraries against the sweep (`make corners-report` writes `reports/corners.md`) |
| mc | `impact-scan mc --set S [--report F]` | `build/mc/S/mc.json`: every arc's delay over two seeds of samples under the kit's global and local sections, the ss, tt and ff runs and the second method (`make mc-report` writes `reports/mc.md`, section 12) |
| figures | `impact-scan figures STUDY --set S` | reruns the stages of a study (fit, inversion, corners, path or mc) through the cache and prints its figures |
| pending | `impact-scan pending` | prints `signoff/pending` and refuses rows that may not stand there |

The kit stage reads the shipped Liberty of the corner for its header and for each cell's index
grids, pins, directions and functions, and the kit's LEF for each cell's area. No table value of
the kit is read into the output. The kit ships no Liberty at 0.90 V, so low_power_cold (ss, 0.90 V,
-40 C) and low_power_hot (ss, 0.90 V, 125 C) take all of these from slow_1p08V_125C's file
(`header_from` in `data/kit.toml`). Their own supply, temperature, operating conditions and library
name are written, and signoff's reference check does not apply to them.

## 3. Cells and arcs

Three cell sets are written, as `data/library.toml` lists them. The full build holds the study
cells and the support cells at all eight corners, but for sg13g2_ebufn_2 at the two reduced-supply
corners (section 11.2). CI builds two samples at every run: four cells at all eight corners, and
the same four with sg13g2_ebufn_2 at typ_1p20V_25C, because the three-state cell is the dearest to
build.

| Cell | Arcs and side states | Default sense | Grid at typ_1p20V_25C | CI samples |
|---|---|---|---|---|
| sg13g2_inv_1 | A | negative unate | 8 x 10 | both |
| sg13g2_nand2_1 | A, B | negative unate | 8 x 10 | both |
| sg13g2_a21oi_1 | A1, A2, B1 under three states | negative unate | 10 x 10 | both |
| sg13g2_mux2_1 | A0 and A1 under two states each, S under two states | S non-unate | 8 x 10 | no |
| sg13g2_xor2_1 | A and B under two states each | non-unate | 10 x 10 | no |
| sg13g2_nor3_2 | A, B, C | negative unate | 10 x 11 | no |
| sg13g2_ebufn_2 | A with TE_B low; TE_B enable (Z to 1 with A high, Z to 0 with A low); TE_B disable (0 to Z with A low, 1 to Z with A high) | A positive unate, enable negative unate, disable positive unate | 16 x 17 | typ_1p20V_25C only |
| sg13g2_buf_8 | A | positive unate | 7 x 9 | both |

Arcs are derived from each cell's Liberty function. For every input pin, each assignment of the
other inputs under which the output follows that pin is a side state, and it fixes the arc's
sense. Each side state is measured. A pin with several side states gets one `timing` group per
state, with its `when` and `sdf_cond`, and one default group without `when`. A pin with one side
state gets the default group alone, as in the kit. The default group takes, at each table point,
the greatest delay and the greatest transition over the side states, as a worst-case default arc
is usually written. Both tables are then continuous across the grid, also where two states tie on
delay and the slowest one changes between neighbouring points (a21oi_1 B1 falling, at slow inputs
and light loads). A pin whose side states differ in sense is `non_unate` in its default group
(mux2_1 S, both pins of xor2_1), and its default tables take each output edge from whichever input
edge of each state drives it. The kit writes mux2_1 A0 and A1 as one group without `when`. The
written library keeps one group per side state for them too, because the arc rule is the same for
every pin.

A three-state output (sg13g2_ebufn_2 Z, floating while `three_state : "TE_B"` holds) keeps its
data arcs only where the output is driven, so A has the single state TE_B low and gets the default
group alone. Every pin of the `three_state` condition gets a `three_state_enable` and a
`three_state_disable` group, one each without `when`, as in the kit. Each group holds one state
per output edge. An enable group's rise table comes from the state that drives 1 (A high) and its
fall table from the state that drives 0. A disable group's rise table is 0 to Z (A low) and its
fall table 1 to Z (A high), as OpenSTA reads them. The senses follow from the condition: TE_B
floats Z when high, so enabling is a falling TE_B (negative unate) and disabling a rising one
(positive unate).

The kit indexes Z's tables by total net capacitance, which holds Z's own capacitance, and OpenSTA
adds Z's `rise_capacitance` or `fall_capacitance` to the net before it looks a table up. Z is
therefore simulated at the kit's external loads (the kit's index less the kit's Z capacitance of
that edge, 1 fF to 600 fF), and the written index of each edge is those loads plus the project's
own Z capacitance of that edge. The rise and fall tables of one group share their external loads
and differ in their index by the two capacitances. `tests/test_sta_load.py` sets 1 fF on Z in
OpenSTA and reads back the load and the delay of each edge at 1 fF plus the written capacitance.

## 4. Measurements

Thresholds, slew derate and units come from the shipped Liberty header of the corner (50 % for
delay, 20 % and 80 % for slew, derate 1, ns and pF at every kit corner).

| Quantity | Definition |
|---|---|
| input stimulus | straight ramp from rail to rail whose 20 to 80 % time is the table's input slew times the derate |
| delay | input crossing its threshold to output crossing its threshold |
| slew | output 20 to 80 % time divided by the derate |
| load | ideal capacitor on the output equal to the table's `total_output_net_capacitance` |
| pin capacitance | charge drawn from the switching input's source from the start of its ramp until the output crosses its threshold, or until the ramp ends if that is later, over the supply, per edge, at the first grid point, averaged over the pin's side states (section 9) |
| three-state enable | TE_B moves from its floating level to its driving level with Z at the rail opposite to the level it is driven to; delay and transition as above, at the table's external load |
| three-state disable | TE_B moves from its driving level to its floating level while a source holds Z at half the supply; delay from TE_B's threshold crossing until the current through Z has fallen to 10 % of its driven value, independent of the load; the transition table repeats the delay |
| floating output capacitance | charge drawn from a source that ramps Z over the full swing with TE_B high, over the supply, per edge and per level of A; the greater over A's levels is written per edge, and `capacitance` is the mean of the two |

Each edge of each table point is a transient of its own that starts from the DC operating
point. Internal nodes of a stack do not settle after an earlier edge (a21oi_1's net2 is held
through an on PMOS), and a second edge in the same transient read 2 to 3 % fast. The input edge
starts at 100 ps, and the window lasts `2 ramp + 100 ps + 36 ns V/pF * load / VDD`. The window is
doubled, at most four times, while the output is more than half of 1 % of the supply from its rail
at the window's end, because a weak pull-up at a slow corner can still be climbing after it
(sg13g2_a21oi_1 A2 at slow_1p08V_125C, 18.6 ps and 1 fF, read 1.055 V of 1.08 V). A point counts
only when the output starts within 1 % of one rail, settles within 1 % of the other rail at the end
of the window, and crosses each threshold inside the window. A delay that is negative for such a
complete edge (a slow input on a light load) is kept, because it is the cell's real response.

ngspice never steps further than the print step, which is the window over 250 points. A strong
cell's output edge can be far shorter than the window that a slow input or a heavy load sets, so
each transient is rerun with a finer step when the output's 20 to 80 % band holds fewer than 20
steps, and the step is then that band's time over 20. On the window's step alone, sg13g2_buf_8's
fall transition read 7.6 % above a run of 4000 points per window at 2.5074 ns and 187.2 fF, and
2.8 % above it at 329.4 ps and 518.4 fF. With the rerun, both lie within 0.2 % of it
(`test_strong_cell_edge_matches_a_fine_step_run`).

One ngspice session (`decks/arc.sp`) serves every arc of one cell at one corner. It runs in batch
mode in a run folder of its own, with the kit's `.spiceinit` beside the deck, `PDK=ihp-sg13g2`,
`set num_threads=1` and `OMP_NUM_THREADS=1`. Its control block loops over side states, input edges,
slews and loads with `alterparam` and prints each measurement as a `point/STATE/SLEW/LOAD/NAME = value`
line. A session fails as a whole, and nothing is written for its cell, on an `Error` line, a
non-zero exit, an unparsed or missing result line, or a point that misses the rules above. The
message names the cell, the arc and the point.

A three-state cell has three more sessions, each with the same rules. `decks/enable.sp` holds the
floating Z at the other rail with `.ic`, which acts on the operating point alone, so the transient
starts with Z free and every internal node at its DC level, and TE_B moves one lead time (100 ps)
later. An enable point counts only when Z starts within 1 % of the other rail. `decks/disable.sp`
holds Z at half the supply, where a contending driver would meet it, and reads the release from
the holding source's current. The current that TE_B's own edge couples through the output stage is
a few percent of the driven current, so the release is read where the driven current is the stage's
saturation current. With Z held 10 % of the swing off its rail instead, that coupled current stood
near the 10 % level while TE_B ramped, and the crossing jumped between neighbouring slews (design
review D12). A disable point counts only when the driven current flows in the direction
of the driven level and has fallen below 1 % of its driven value at the window's end. A released Z
has no voltage edge of its own, and OpenSTA gives Z the greatest slew over all its arcs on every
path through it, so the disable transition repeats the delay, as the kit's tables do (design review D13).
`decks/output_capacitance.sp` ramps the floating Z up and down from a source at the first slew of
the grid, for each level of A. TE_B moves one way in each kind of three-state arc, so its rising
capacitance comes from the disable runs and its falling one from the enable runs, each averaged
over A's levels.

The disable deck applies the arc deck's step rule to the release. When the driven current's fall
from 90 % to 10 % of its driven value holds fewer than 20 steps, the transient is rerun with the
step set to that fall's time over 20. At a TE_B slew of 2.5074 ns the window's step is 37.8 ps,
and 0 to Z, which falls in about 283 ps, read 228.85 ps on it (the library at 91dab9c). With the
rerun it reads 226.56 ps against 226.49 ps at a quarter of the step. 1 to Z falls over 1.78 ns,
holds 47 steps and is not rerun, and it reads 0.18 % above the quarter-step run
(`test_written_disable_at_the_slowest_slew_matches_a_quarter_step_run`).

A voltage definition of the disable delay, the time until Z, pulled through 10 kΩ toward the other
rail, has moved 10 % of the swing, was not kept. At slow inputs Z sags by that share while the
weakening pull-up still conducts, and 1 to Z read negative. The table gives both definitions and
the second method, the drain current of the output transistor that drives each edge (XN2 for 0 to
Z, XP3 for 1 to Z) under the same hold, at typ_1p20V_25C. The figures come from the runs of
`tests/test_threestate.py` (`test_disable_delay_agrees_with_the_output_transistor_current`,
`test_pull_resistor_definition_reads_early_where_the_driver_weakens`).

| Disable delay (ps) | Input slew | 0 to Z (rise) | 1 to Z (fall) |
|---|---|---|---|
| written: current through Z held at half the supply falls to 10 % | 18.6 ps | 39.19 | 25.57 |
| second method: drain current of XN2 or XP3 falls to 10 % | 18.6 ps | 37.84 | 24.80 |
| voltage definition, not kept: Z pulled through 10 kΩ moves 10 % | 18.6 ps | 33.52 | 16.80 |
| voltage definition, not kept | 640.8 ps | 101.6 | -186.3 |

The floating output's capacitance is compared with a small-signal value at half the supply
(`decks/output_ac.sp`, 100 MHz). The figures below come from the run of
`test_z_charge_over_swing_agrees_with_its_small_signal_value` at the first slew (18.6 ps), and the
written values are the greater of each edge. The two levels of A differ because the output
transistor that A turns on joins its inner node to Z (XP3 with A high, XN2 with A low).

| Z capacitance (fF) | A low | A high | Written |
|---|---|---|---|
| rise, charge over swing | 4.36 | 5.72 | 5.72 |
| fall, charge over swing | 4.86 | 5.07 | 5.07 |
| small signal at half the supply | 5.27 | 6.41 | |

## 5. Index grids

Each cell starts from the kit's own grid of that cell. `impact-scan grids` runs every side state
at the midpoint of each interval on each axis and at each cell centre, compares the direct value
with bilinear interpolation of the grid, and adds the midpoint where the difference passes three
quarters of the arc bound (5 % or 2 ps). Every state table and every default table is compared.
It repeats until nothing is added or an axis has 12 added points. A three-state output's load axis
is refined in external loads, and its grid file holds them. The midpoint runs are costly, so
they run only in the full build. The refined grids are committed under `grids/` with their
generator named in each file, and `impact-scan lib` characterises on them. Each cell is refined at
every corner from its own kit grid at that corner (at a reduced-supply corner, the slow corner's grid
with its slew axis extended, section 11.2), and CI never refines.

The refined grids differ between cells (section 3), so the written library holds one
`lu_table_template` for each table shape, named in the kit's pattern (`TIMING_DELAY_8x10ds1`), and
each table names the template of its own shape. ABC reads a table's index only when its lengths
match its template's, and aborts in its Liberty reader otherwise, while OpenSTA reads either. The
writer refuses a table whose index does not match its template.

`make sample` copies the five-cell typ_1p20V_25C library of `build/threestate/` to `liberty/`,
where it is committed. The sign-off configuration `signoff/impact_scan_threestate.toml` holds the
copy to the library just built.

## 6. Cache and runs

Results are cached by deck under `build/cache`. The key is the SHA-256 of the deck text, the text
of every model and netlist file it includes (followed through their own includes), the kit's
`.spiceinit` and the OSDI files it loads, and the ngspice version. Corner, temperature and section
are part of the deck text, so a result is never replayed at another corner. Only a complete,
error-free run is stored. Each model, netlist and OSDI file is read and scanned for includes once
per process and read again only when its size, change time or inode differ. Its bytes still go
whole into every key, so the keys are those of earlier builds and no cache is emptied.

Decks run on a `concurrent.futures` executor, each deck in a run folder of its own under
`build/runs`, with one single-threaded ngspice session per worker. The default number of workers
is the number of processors that the process may run on (`os.sched_getaffinity`), which follows
`taskset` and the affinity that a CI machine sets. `--jobs N` on any stage, or `JOBS=N` on `make`,
sets it. A CPU quota of a control group is not read. Every session of one `impact-scan lib` call,
at every corner and for every cell set, runs in one pool, the heaviest (most transients) first,
and a cell that several sets hold is run once per corner.

Each stage that runs sessions (lib, grids, direct, path, peer, bench) writes one line per session
to `build/times/STAGE.sessions.tsv` as the session ends: the deck, whether it ran, was replayed
from the cache or failed, its wall seconds and the CPU seconds (user plus system) of its own
process, a failed one included. `impact-scan lib` also writes `build/times/lib.json` with the
pool's wall time and each corner's core and session wall seconds. As sessions end, a pool prints
to stderr how many of how many are done, the time spent and an estimate of the time left, at most
one line in ten seconds and always one after the last session. The estimate weighs each arc
session by its number of transients, counts any other session as one, and leaves out sessions
replayed from the cache, because the sessions of one pool differ in length by more than ten times. These lines are the project's own.
tqdm was considered. Its estimate counts sessions alike, and it redraws one line with carriage
returns, which a CI log keeps as one long line.

## 7. Sign-off

CI signs off two samples, because the three-state cell is the dearest to build. The configurations
are below.

| Configuration | Limits (locked) | Cells | Corners |
|---|---|---|---|
| `signoff/impact_scan.toml` | `signoff/impact_scan.limits.toml` and `signoff/impact_scan.study.limits.toml` | sg13g2_inv_1, sg13g2_nand2_1, sg13g2_a21oi_1, sg13g2_buf_8 | the six shipped corners and low_power_cold and low_power_hot (`build/lib/`) |
| `signoff/impact_scan_threestate.toml` | `signoff/impact_scan.typ.limits.toml` | the same four and sg13g2_ebufn_2 | typ_1p20V_25C (`build/threestate/`), which is also the committed sample |
| `signoff/impact_scan_full.toml` | `signoff/impact_scan.limits.toml` and `signoff/impact_scan.study.limits.toml` | all eight cells, but sg13g2_ebufn_2 at the two reduced-supply corners | all eight corners (`build/full/`), outside CI |

The locked files are copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .`.
`.ci/run` checks that ngspice, sta and yosys are on the path, installs the environment, runs the
test command above, and builds both CI samples with `make lib`, whose sessions of every corner and
cell run in one pool. It then maps the small designs onto every library it wrote, checks the
three-state tables against direct runs (`make direct`), times the worst path of each small design
against a transistor-level run (`make path`, section 9), sweeps the four-cell sample's arcs, fits them and
bisects their inversion supplies (`make inversion`, section 11), runs the Monte Carlo of the
four-cell sample's arcs (`make mc`, section 12), runs `signoff run` on both configurations, whose
study benches rerun those stages through the cache, writes
the kit error per arc class of each shipped corner under `build/reports`, prints the pending list
and writes the wall time of each stage against the budget (`build/ci/ci_budget.md`). It fails when
the mapping, the direct-run check, the path stage or the sweep fails, when signoff fails (a missed
kit median at a shipped corner or a missed study row among them), when the compare step fails, or
when a pending row names an accuracy gate or a shipped corner whose Liberty is built. The gates are
arcs and reference at a built corner, and the locked rows `fit_held_out`, `inversion_supply` and
`timed_path`, which may stand only as "not built yet" while no bench prints their figure.
`reports/ci_budget.md` is that report from a run of `.ci/run` on a clean clone with an empty HOME
on 2 cores, and it names the run.

signoff's arcs check simulates a three-state output at the written index, which holds Z's own
capacitance, so it loads Z 5 to 6 fF above the external load that the table was written for and
that OpenSTA's lookup stands for (section 3). The first `signoff run` with ebufn_2 showed it on
the A and enable items (A-Z fall slew 24.42 ps in the table against 36.27 ps at 7.501 fF, for an
external 2.431 fF), and it left the disable arcs unsimulated. These items stand in `signoff/pending`
in rows whose reason starts with 'tool:', and such a row blocks a release. `impact-scan direct`
stands in for them and for the disable arcs. It reads the written library, and for every timing
group of each three-state output it runs each table at three grid points (first, middle and last)
and at the centres of the first, middle and last intervals of both axes, at the external load
(the index less the written capacitance of that edge). Each entry must lie within the arc bound
(5 % or 2 ps) of its run. It writes `direct.json` beside the library with the library's SHA-256,
and `impact-scan pending` accepts a 'tool:' row on the arcs or reference check only while that
report, for the library as built, passes for the row's cell and corner. The planted fault
`tests/faults/z_index_without_own_capacitance.patch` leaves Z's capacitance out of the index, and
signoff runs it to show that `make direct` fails.

`make signoff-full` builds the full configuration at all eight corners, checks its three-state
tables against direct runs at each corner, signs it off with `signoff/impact_scan_full.toml` and
writes `reports/reference_CORNER.md` for each shipped corner. It runs outside CI, and its rows in
`signoff/pending` stand under its own name (`impact_scan_full:`). Its run at commit 124a18d ended
SIGNOFF OPEN, with every failed item on the pending list. The logic (62 of 62) and reference (6 of
6) items passed, and so did the liberty items but for sg13g2_ebufn_2 at the two reduced-supply
corners, where it is not built. The arcs check passed 1953 of 2020 items, and the 67 open ones are
sg13g2_ebufn_2's A and enable items at the six shipped corners, under the 'tool:' rows above. The
spec rows `fit_held_out`, `inversion_supply` and `worst_corner` passed, and the others stand as not
built yet. The kit median of each shipped corner follows.

| Corner | Kit median (%) |
|---|---|
| typ_1p20V_25C | 2.79 |
| typ_1p50V_25C | 3.03 |
| slow_1p08V_125C | 2.31 |
| slow_1p35V_125C | 2.47 |
| fast_1p32V_m40C | 3.15 |
| fast_1p65V_m40C | 2.95 |

signoff reads each library with Yosys but maps no design, so mapping is the project's own check.
`make map` runs `yosys/map.ys` (`synth`, `abc -liberty`, `stat -liberty`, `write_verilog`) on the
small designs of `designs/` (a 4-bit equality comparator, a 4-bit parity tree and a 4-bit adder
whose select picks sum bit 3 or the carry) for every library under `build/lib`, `build/threestate` and `build/full`,
and prints the mapped cell counts. It fails when Yosys or ABC exits non-zero or prints an error, or
when a gate of the design is left unmapped. Yosys keeps a merged SCL copy of each Liberty file in
the temporary folder, keyed by the file's path and modification time, and maps a library rewritten
within the same second from that stale copy. The step therefore maps a copy named by the library's
content hash under `build/map`. The planted fault `tests/faults/one_template.patch` puts the kit's
single 7 by 7 template back on every table, and signoff runs it to show that `make map` fails.

sg13g2_buf_8 and sg13g2_nand2_1 are in both CI samples because ABC cannot map the other cells alone.
The comparator and the parity tree were mapped on 2026-12-19 onto libraries cut down from the kit's own typ_1p20V_25C
file, and ABC's default script (`&nf`) failed on each of them that lacked nand2_1 or buf_8, as the
table below gives. The project's own library of inv_1, nand2_1 and a21oi_1 fails in the same way
(`test_library_that_abc_cannot_map_fails`).

| Kit cells in the library | ABC on the comparator and the parity tree |
|---|---|
| inv_1, a21oi_1 | script did not complete |
| inv_1, a21oi_1, buf_8 | status 6 (assertion) |
| inv_1, nand2_1, a21oi_1 | status B (segmentation fault) |
| inv_1, nand2_1, a21oi_1, ebufn_2 | status B (segmentation fault) |
| inv_1, nand2_1, a21oi_1, buf_8 | maps |
| inv_1, nand2_1, a21oi_1, ebufn_2, buf_8 | maps |

A buf_8 miss at a corner therefore leaves that corner's library unmappable, and CI stays red until
the model is repaired. buf_8 is also the chain cell of the Monte Carlo study.

The Makefile exports `PYTHONPATH` for the checkout it runs in, because the editable install names
the original checkout's sources by absolute path, and a fault run in a copy of the project must run
the copy's patched sources.

## 8. Kit error per arc class

signoff's reference check judges the median error of all delay and slew entries against the
kit's tables of the same corner. `impact-scan compare` splits that error by arc class and draws a
histogram per class. It reads signoff's `build/signoff/NAME/models/reference.CORNER.csv` (the
written value and the kit's value of every table entry) and the delay and slew items of the arcs
check in `report.json` (the table's value and ngspice's range over the group's side states).

The class of an entry is derived from its group, never listed by hand. It is the group's timing
type, its sense (the state's own sense in a group with `when`, the default group's sense
otherwise) and the table's quantity (delay or slew) and edge. A group is found from signoff's
label (`B1-Y@(!A1&!A2)`) in the arcs stage's output, and a condition must equal that of exactly one
side state. A three-state pin has an enable and a disable group, which signoff's arcs items tell
apart by sense (`TE_B-Z~neg`) and its reference rows by timing type, so the three-state classes
(enable and disable, delay and slew, rise and fall) come from the timing type like every other.
Items at signoff's sharp bends (`bend1`) are read with the grid and between-point items. The
three-state items come from signoff's runs at the written index (section 7), so their direct-run
errors are those of the 'tool:' rows, and `direct.json` holds the project's own. signoff's
reference file holds no disable entry, so the disable classes are compared by the project itself,
at every point of the written table against the kit's table of the same group, interpolated at the
written index. These entries are marked 'own' in the report and do not count in signoff's median. The kit error of an entry is (own - kit) / kit. The direct-run error of an item is the
table's distance from ngspice's range, relative to the nearer end, and zero inside it.

The report gives, per class, the number of groups and entries, the median and the worst magnitude
with its place, and the worst direct-run error. Items of the arcs check that stand under a 'tool:'
row of `signoff/pending` (section 7) are counted apart in each class, with their own worst, so a
class's direct worst holds only items that signoff judges. sg13g2_ebufn_2's A-Z items fall in the
combinational positive_unate classes, and their worst (32.67 % on the slew fall) is a tool item,
not a combinational miss. A class whose groups have no entry is named as such, and it gets no
histogram. The command fails on a missing file, a missing column, a row that does not parse, a
label that names no group, a timing type that differs from the arcs stage, and a missing pending
list. `reports/reference_CORNER.md` of each shipped corner is generated from the last
`make signoff-full` and names that run. CI writes the same reports of its samples under
`build/reports`.

The three-state classes are off the kit for reasons that `probes/threestate_kit` shows with the
project's own decks. It runs each written definition and one variant at the kit's first, middle
and last slew and load, and its report (`probes/threestate_kit/report.md`, from its run at
92c61c0) gives each variant's median kit error over those nine points. The table below sets them
beside each class's median over the written grid, from the `make signoff-full` run at 74d38dc.
The written definitions stay, for the reasons given.

| Class | Median, written grid (%) | Probe, written (%) | Probe, variant (%) | Reason |
|---|---|---|---|---|
| enable fall (Z to 0) | 17.70 | 33.9 | 0.8 with Z crossing 20 % of the supply | The kit reads its enable fall near 20 % of the supply. Its data fall through the same pull-down is 1314.3 ps at 0.607 pF, against 2175.3 ps for its enable fall at the same 1669 ps transition. OpenSTA applies the header's 50 % to every arc, so the written table keeps it. |
| enable rise (Z to 1) | 6.66 | 4.6 | none | At the lightest load the kit stops at 79.3 ps for slews from 0.3294 ns up, while Z released into 5.5 fF crosses 50 % before TE_B does (-188.5 ps at 2.5074 ns, 337.6 % off the kit). The written table keeps the cell's response (design review D14). |
| disable fall (1 to Z) | 23.95 | 10.4 | 8.1 with Z held at 0 V | The delay depends on the level Z is held at, and the kit's table is flat in load. At 2.5074 ns it reads 134.9 ps held at half the supply, 103.3 ps held at 0 V and 95.6 ps in the kit. Half the supply gives the later release, the safe side of a bus-release time (design review D17). |
| disable rise (0 to Z) | 4.24 | 6.4 | 7.1 with Z held at VDD | The two holds differ by at most 1.2 % of the kit at any of the nine points, so the hold does not explain this class's error. |

The disable rise class's median rose from 3.50 % to 4.24 % with the rerun of section 4, because
the finer step moved 0 to Z down by up to 1.0 % and the written values lie below the kit's.

## 9. Timed paths and the input pin capacitance

`impact-scan path` maps each small design of `designs/` onto the written library of a corner (a
copy named by its content hash) and times it with OpenSTA (`tcl/path.tcl`). The constraints file
beside each design (`designs/NAME.sdc`) sets a 50 ps input transition on every input and 5 fF on
every output. The script sets every net's wire load to 0 pF, because the kit's Liberty names a
default wire load and the written one does not, so both are timed on pin capacitance alone.

The worst path is then simulated at transistor level (`decks/path.sp`). The deck holds the whole
mapped netlist built from the kit's cell netlists, drives the start input with a straight ramp of
the same transition, holds every other input at the level of one vector, and loads every output
as the constraints file does. Each stage's delay is measured on the same run as the path, between
the threshold crossings of its input and output nodes. The window starts at the ramp plus 100 ps a
stage plus the output load's settling time, and it is doubled while a path node has not settled
within 1 % of its rail, at most four times. A path that still has not settled fails.

The vectors are found by evaluating the mapped netlist's logic, with no simulation, over every
assignment of the other inputs (at most 12 inputs). A vector sensitises the path when every node
of the path switches and every stage follows its path input at its side levels both before and
after the start edge. A side input that the start edge also moves (a reconvergent input) is
allowed only where it never masks the path. Vectors with the same side levels at the path's stages
are one class. At most 16 classes per start edge are simulated, those of the greatest OpenSTA delay
under `set_case_analysis`, and the slowest transistor-level run of each start edge is kept. OpenSTA
then times the same pins for each start edge with the default groups and with case analysis for
the kept vector. It does so on the written tables under each capacitance definition below and on
the kit's library of the corner cut to the written cells.

The written input capacitance was first the charge over the whole edge window, which holds the
full Miller charge of the cell's own output swing. Four definitions are compared on the same paths,
each per edge at the first grid point and averaged over the pin's side states.

| Definition | Capacitance of an edge |
|---|---|
| window | charge drawn from the input's source over the whole window, over the supply |
| ramp | the same charge while the input ramps |
| switch | the same charge until the output crosses its threshold, or until the ramp ends if that is later (for TE_B's disabling edge, until the release) |
| matched | the load that gives a reference driver (sg13g2_inv_1, driven at the first slew of the grid) the same 50 % delay and 20 to 80 % slew as the pin, in the least-squares sense of their relative errors (`decks/input_capacitance.sp` against `decks/driver_reference.sp`) |

The definition that times the paths best is the one with the least greatest path error under case
analysis over every design, library and start edge. signoff's arcs check compares each rise and fall
capacitance with its own charge over swing within a factor of 1.35. Written into the CI sample, the
ramp definition failed it at sg13g2_ebufn_2 A (fall 2.423 fF against 3.298 fF) and sg13g2_buf_8 A
(fall 7.16 fF against 9.686 fF), and the matched definition at sg13g2_inv_1 A (fall 2.685 fF against
3.749 fF) and sg13g2_ebufn_2 A. `data/library.toml` lists both as refused, and the written
definition is the best of the others. With it, every capacitance item of the arcs check passed on
the full build (`signoff run signoff/impact_scan_full.toml` at commit bc203bc, 248 of 257 arcs
items, the nine open ones being the 'tool:' items of section 7). The table below gives the figures of
`reports/path_typ_1p20V_25C.md` (`make path-report` at commit 28a7240) over the three designs on
the CI sample and on the full build.

| Definition | Greatest path error, case analysis (%) | Mean magnitude, case analysis (%) | Failed by signoff |
|---|---|---|---|
| switch (written) | 8.6 | 4.0 | no |
| ramp | 9.7 | 5.5 | yes |
| matched | 10.9 | 5.7 | yes |
| window (release 1) | 14.1 | 3.7 | no |

The window definition's greatest errors come from add4sel, whose falling start read +14.1 % (CI
sample) and +13.1 % (full build, +19.0 % with the default groups). The switch definition reads
+6.5 % and +8.6 % there, and the kit's library +7.0 % and +12.5 %. Most of the rest of the full
build's add4sel error lies in one stage. b[2] drives the path and, directly, A2 of the a21oi_1
whose B1 is on the path, with A1 low. At transistor level A2 has fallen long before B1 does, so both
pull-up devices conduct when B1 arrives and the stage reads 65.4 ps. OpenSTA cannot set A2 by case
analysis, because A2 is the start itself, and it takes the slower of the two B1 groups (97.9 ps
with the switch definition, 106.2 ps with the kit's library). On the comparator and the parity tree
mapped onto the CI sample, whose paths hold only inv_1 and nand2_1 stages, the window definition
reads within 0.7 % and the switch definition 4.3 to 5.9 % fast, close to the kit's 3.6 to 4.6 %.

CI runs `make path`, the path stage on the three small designs mapped onto the CI sample, and prints
their errors.

### 9.1 The timed path at low_power_cold and the SDF

The path stage runs the same way at low_power_cold (`make path` times every design of
`[timed_paths]` in `data/library.toml` on the CI sample at typ_1p20V_25C and at low_power_cold).
The kit ships no library at 0.90 V, so nothing stands beside the written one there. For every
design and corner it times, OpenSTA writes the SDF of the mapped design on the written library
(`tcl/sdf_write.tcl`), and a fresh OpenSTA reads the library, the netlist and the SDF back
(`tcl/sdf_read.tcl`). A warning or error from either run fails the stage.
The SDF's delay of the worst path's first stage is then set against OpenSTA's report of it. The
SDF holds one delay per arc, taken at the worst slew that reaches the arc's input, so only a stage
driven by an input port, whose slew is the port's own, can be compared exactly.

`impact-scan figures path --set S` reruns the path stage through the cache on the design and
corner of `[timed_path]` in `data/library.toml` (add4sel at low_power_cold) and prints
`worst_path_error_pct`, the greatest magnitude over both start edges of OpenSTA's worst path with
the default groups against the transistor-level path, with both values and the stage delays on
stderr. It reruns the stage at both corners of `[timed_paths]` as well and prints
`every_path_error_pct`, the greatest magnitude over every design and start edge at both corners
that `signoff/pending` does not list, and `every_path_judged`, the number of those paths. It is the
`path` bench of both configurations, where the locked row `timed_path` judges the first figure and
the project's row `timed_paths` the second, both at most 10 %. A path that misses stands on the
pending list as `study:path:DESIGN/SET/CORNER/EDGE` with its error and is still timed and printed.
The bench fails when a listed path was not timed or lies within the bound, and when every path is
listed. `make path-cold-report` writes `reports/path_low_power_cold.md`. Its run at commit
e98172b gave these figures for add4sel, with the switch definition that is written.

| Library | Start | Transistor level (ps) | OpenSTA, default groups | OpenSTA, case analysis |
|---|---|---|---|---|
| CI sample | rise | 1361.1 | -4.4 % | -4.4 % |
| CI sample | fall | 1341.5 | +3.4 % | +3.4 % |
| full build | rise | 1394.9 | +1.6 % | +1.6 % |
| full build | fall | 1299.2 | +13.6 % | +5.6 % |

The CI sample meets the row. The full build's falling path misses it: its fifth stage, sg13g2_a21oi_1
B1 (`_31_`), reads 272.8 ps under case analysis against 184.0 ps at transistor level (+48 %),
because its side input A2 is moved by the start edge through a reconvergent branch (the report's
section 5). OpenSTA times the stage under one static side state, which the transistor-level path
never holds. `signoff run signoff/impact_scan_full.toml --only spec` fails `timed_path` with
13.6 %, and the miss stays open with this cause. The same path at typ_1p20V_25C reads +14.8 %, and
both stand on the pending list for `timed_paths`. On the CI sample at low_power_cold, eq4's rising
start reads -10.3 % (890.4 ps against 993.0 ps), and it stands there as well. Every stage after its
ramp-driven first reads 3.5 to 17.5 % fast, because a real output edge at 0.90 V and -40 C has a
long tail that the tables' straight ramp lacks. The tables keep the ramp, because tables from a
measured input edge take add4sel's falling start past 10 % on the CI sample, where the ramp's
shortfall offsets the excess of the reconvergent stage (design review D32).

## 10. CharLib as a peer

`make peer` runs CharLib 1.0.0 on every combinational cell of the full build at typ_1p20V_25C, on
each cell's kit grid, and writes `reports/charlib_typ_1p20V_25C.md`. The report sets CharLib's
tables beside impact-scan's full build and the kit's Liberty, and lists every table point where
CharLib and impact-scan differ by more than 5 % and 2 ps. It is a list, not a gate. sg13g2_ebufn_2
is not run, because CharLib has no three-state support, and it stands on the pending list.

CharLib runs in an environment of its own (`build/peer/venv` from `requirements-peer.lock`),
because it needs numpy below 2 and liberty-parser 0.0.16. Each cell runs in one process and in a
run folder of its own under `build/peer/C/CELL/`. The folder holds the kit's `.spiceinit`, without
which CharLib's shared-library ngspice does not load the kit's OSDI models, and the cell's own
subcircuit, because CharLib finds a subcircuit by a substring of the cell's name
(sg13g2_inv_1 is also in sg13g2_inv_16). The launcher (`python -m impact_scan.charlib_launch`,
started by `impact-scan peer`) deals with the items below before it calls CharLib, and edits no
installed file.

| Item | Treatment |
|---|---|
| operand order | CharLib maps stored test vectors onto a function's operands in an order that follows Python's hash seed. `PYTHONHASHSEED` is pinned in `data/peer.toml`, and each cell's vectors are evaluated against its function before the run. A cell whose vectors do not follow its function fails (IS-1104). |
| negation | CharLib evaluates `!` as Python's `not`, which binds looser than `&`, so `(!S&A0)` would read as `!(S&A0)`. Every negation inside an expression is bracketed. |
| `.meas` results | PySpice 1.5 returns no `.meas` results from ngspice 45. PySpice is patched in memory to read the `name = value` lines that ngspice prints for the simulation's own measures. |
| gmin-stepping notes | PySpice 1.5 takes every stderr line as an error, and ngspice prints two notes there when the operating point of CharLib's input-capacitance circuit needs gmin stepping. The launcher takes exactly those two as notes, and an error that follows a failed stepping still fails the run. |

A `.options rshunt = 1e9` among CharLib's models also silences the notes, but it moves delays. CharLib's
own delay circuit for sg13g2_nor3_2 A falling at 0.174 ns and 1 fF, run in batch with and without
the option (`decks/peer_delay.sp`), gave 108.9 and 103.6 ps, and impact-scan's arc deck gives
103.5 ps. The same pin's capacitance by CharLib's AC fit (`decks/peer_input_ac.sp`) moved by
-0.12 %. The figures are those of the report's section 6.

The run of `make peer` at commit 829d40e gave the figures below, from
`reports/charlib_typ_1p20V_25C.md` and `reports/benchmark.md`.

| Figure | Value |
|---|---|
| cells run | 7 of 8, sg13g2_ebufn_2 not run |
| table points within 5 % or 2 ps of impact-scan | every point of inv_1, nand2_1, a21oi_1, nor3_2 and buf_8 |
| disagreements | 62 at mux2_1 and 41 at xor2_1, each matching one of impact-scan's `when` groups (one group per pin) |
| median kit difference over every compared table | 3.1 % for CharLib and for impact-scan |
| pin capacitance, CharLib against impact-scan | 5.5 to 33.7 % lower on every pin |
| time per table point on sg13g2_a21oi_1, CharLib over impact-scan | 22.0 (11.0 for the whole process) |

CharLib's input ramp runs rail to rail over its slew value, so each 20 to 80 % kit index is fed
divided by 0.6 and CharLib's written index is divided back before it is compared with the grid.
CharLib writes one timing group per related pin, from the side state of greatest mean delay over
the grid, and it is compared with impact-scan's default group. Its `capacitance` is the slope of the
pin's AC admittance at the DC operating point, set beside impact-scan's charge over swing.

## 11. Supply and temperature

`impact-scan sweep --set S` runs every combinational arc of the cell set (each side state and
output edge) at one reference point per cell, the middle slew and load of its committed
typ_1p20V_25C grid (a three-state output at its external load), over the supplies, temperatures
and processes of `data/study.toml`: 1.50 V down to 0.60 V in 50 mV steps with 1.08 V and 1.32 V
between them, -40, 0, 25, 85 and 125 C, tt and ss. One session per cell, process and temperature
(`decks/sweep.sp`) loops over the arcs and the supplies from the highest down, and the input swing
and every threshold follow the supply. A point's window starts at three times the settling time
of the supply above it, or at the arc deck's window where that is longer, and doubles at most six
times while the output has not settled. A point that does not settle fails (IS-411). The sweep's
enable and disable arcs of sg13g2_ebufn_2 are not built, and they stand on the pending list.
`probes/sweep_step` sets the sweep's step against one four times finer (0.32 % at most).

`impact-scan fit --set S` fits, per arc and process, a stored form that sums one term of the
chapter's form for each stage of the arc,

    t = sum over k of VDD / (b_k Vov_k^a),   Vov_k = m phi_t ln(1 + exp((VDD - Vt_k) / (m phi_t)))

with phi_t = kT/q at the fitted temperature. Vov equals VDD - Vt within 1e-6 of itself once VDD - Vt
passes 12 m phi_t, and it stays finite below Vt, where the chapter's (VDD - Vt)^-a diverges. The
terms share a. An arc has one term when its path from the input pin to the output crosses one
channel-connected stage of the kit's netlist under its side state, and two otherwise; the count is
read by switch-level evaluation of the cell's transistors (`stages.py`): sg13g2_inv_1, nand2_1,
a21oi_1 and nor3_2 have one stage, sg13g2_buf_8 and the A arc of sg13g2_ebufn_2 two, sg13g2_mux2_1
two (S three), and sg13g2_xor2_1 two where the other input is 0 and one where it is 1. Each of
-40, 25 and 125 C gets a fit of its own by least squares on relative error at 0.60, 0.70 ... 1.50 V
(Levenberg-Marquardt from fixed starts, each Vt held between -1 V and the highest supply), and ln t
at each supply is the quadratic through the three fitted temperatures. ln t is interpolated rather
than each coefficient because the split of a two-term delay between its stages is not unique at
one temperature. The model refuses a supply or temperature outside 0.60 to 1.50 V and -40 to
125 C (IS-1206).

m is one value per process. `impact-scan fit --set full --choose-m`, which `make fit-report` runs,
fits every arc of the full build afresh at each m from 1.5 in 31 steps of 0.1 (`data/study.toml`)
and keeps the m of least RMS relative residual over the fitted points alone; a least value at an
end of the search is an error (IS-1209). It writes `data/fit_m.toml`, a generated file that is
committed with the search and names the swept delays by their digest, and every other fit reads m
from it (IS-1224 when it is missing), so the CI sample's stored fit of an arc equals the full
build's. The same run fits the chapter's form t = VDD / (b (VDD - Vt)^a), with a, ln b and Vt
quadratic in temperature, to every arc and reports its held-out error beside the stored form's; it
decides nothing that is stored.

Every other supply and temperature of the sweep is held out (75 points an arc), and a point misses
when the fit is off its direct run by more than 5 % and more than 2 ps. An arc whose stored form
misses is left out before the fit is stored in `build/fit/S/fit.json` (with each arc's stage and
term count and m), and it must stand on the pending list as `study:fit:ARC` with its error.
`impact-scan figures fit --set S` reruns the sweep and the fit through the deck cache, reads the
stored fit back from its file and plays back every arc it holds. It prints `held_out_misses`,
`held_out_worst_pct` and `held_out_worst_ps`, and it fails when the stored and the listed arcs of
the swept cells do not make up every swept arc, when an arc is in both, or when the file holds no
arc (IS-1223). It is the `fit` bench of `signoff/impact_scan.toml` (the CI sample) and
`signoff/impact_scan_full.toml`, judged by the locked row `fit_held_out`. The planted fault
`tests/faults/fit_a_b_swap.patch` exchanges a and ln b of the first term where the fit is stored,
and signoff runs it to show that the row then fails.

`make fit-report` sweeps and fits the full build and writes `reports/fit.md` with its plots. Its
run at commit 2a6207f gave the figures below.

| Figure | Value |
|---|---|
| arcs swept | 92 (8 cells, tt and ss), 52 of one term and 40 of two |
| m | 3.0 at tt, 2.7 at ss (RMS fitted-point residual 1.06 % and 1.04 %) |
| arcs stored | 89; sg13g2_nor3_2 B and C falling at tt and C falling at ss on the pending list, 5.0 to 5.3 % (7.3 to 8.6 ps) off at 1.5 V and 0 C |
| worst held-out error of a stored arc | 4.94 % (8.4 ps) at 1.5 V and 0 C |
| chapter's form | 51 of 92 arcs without a held-out miss; 150 missed points on 41 arcs, 112 of them at 0.75 V or below, worst 11.4 % at 0.65 V and -40 C, where 38 of the 41 miss worst |
| straight line between the shipped supplies, at 0.90 V | 14.2 to 33.3 % below the direct run at tt and 25 C, 8.8 to 21.8 % at ss and 125 C |
| the same at 1.08 V, tt and 25 C | 3.8 to 11.0 % below |
| the stored form at the same points | -3.9 to +1.1 % |

The second assumption, that delay scales linearly with supply between corners, therefore
underestimates the delay at 0.90 V by 9 to 33 %, where the stored form is within 3.9 %. The
chapter's form breaks first near threshold: at 0.65 V and -40 C the measured delay grows more
slowly than (VDD - Vt)^-a diverges. Its misses above 0.75 V lie on nine arcs, the A arc of
sg13g2_ebufn_2 at ss (two stages, missed from 0.95 to 1.50 V) and falling arcs of nand2_1,
a21oi_1, xor2_1 and nor3_2, most of them at 0.95 to 1.08 V and -40 C. The three nor3_2 arcs that the stored form
misses have one stage and already leave 5.3 to 5.7 % at their own fitted points at -40 C, and they
stand on the pending list with the chapter's form (`study:chapter_form:held_out`).

### 11.1 Temperature inversion

`impact-scan inversion --set S` bisects, per swept arc and process, the supply at which the delay
at -40 C equals the delay at 125 C. It starts from each pair of neighbouring sweep supplies where
the log ratio of cold to hot delay changes sign and halves the bracket on direct runs (each a
cached sweep deck of the arc's one state at one supply) until it is at most 5 mV wide, then takes
the zero of the straight line through the last bracket. An arc without a sign change has "no
inversion between 0.60 V and 1.50 V" with its sign. The prediction solves the stored fit for the
same equality over 0.60 to 1.50 V. An arc whose prediction is more than 50 mV off, whose fit and
runs disagree on whether it crosses, or that the stored fit leaves out, is left out of
`build/inversion/S/inversion.json` and must stand on the pending list as `study:inversion:ARC`
with both supplies. `impact-scan figures inversion --set S` reruns the sweep, the fit and the
bisection through the cache, solves each prediction again from the stored fit, and prints
`worst_difference_mv` (the greatest magnitude), `arcs_with_inversion` and
`arcs_without_inversion`. It is the `inversion` bench of both configurations, judged by the locked
row `inversion_supply`, and it fails like the fit's figures when the results and the listed arcs do
not make up every swept arc.

`make inversion-report` stores the full build's fit again from the committed m and writes
`reports/inversion.md` with the slower temperature of every arc at every supply and a plot of
sg13g2_a21oi_1 at ss. For each miss that the stored fit holds, the -40 C and the 125 C fit are set
against direct runs at the crossing, and the one whose error is the greater is named. Its run at
commit 39a14a8 gave the figures below.

| Figure | Value |
|---|---|
| arcs with a bisected crossing | 42 of 46 at tt (1.099 to 1.482 V), 41 of 46 at ss (1.082 to 1.459 V) |
| arcs without one | sg13g2_nor3_2's falling output at both processes, sg13g2_ebufn_2 A rising at tt and both edges at ss, all -40 C slower throughout |
| arcs in the results | 82 of 92, 76 of them with a crossing |
| worst difference, predicted against bisected | 46.1 mV (sg13g2_a21oi_1 A1 falling at tt) |
| arcs left out | 3 left out of the fit (sg13g2_nor3_2), 6 falling arcs at ss 52 to 64 mV off (nand2_1 A, a21oi_1 A1 and B1 in three states, xor2_1 B), and inv_1 A falling at tt, which crosses at 1.457 V where the fit does not |
| fit that carries a miss | the -40 C fit in all 7, +1.7 to +3.0 % at the crossing against -0.6 to +0.2 % for the 125 C fit (inv_1 A falling at tt: +1.96 % against +1.44 %) |
| slope of the log ratio at the crossing | -0.12 to -0.52 per volt over the arcs in the results |
| slower temperature at 1.08 V and ss | -40 C for every arc |

The first assumption, that the slow corner is the hot one, does not hold at the kit's slow
corner's own supply: at 1.08 V and ss every arc is slower at -40 C than at 125 C, by 0.1 % to 28 %
(the log ratio is 0.001 to 0.243).

### 11.2 Reduced-supply corners and the worst corner

low_power_cold and low_power_hot are built like the shipped corners, from the slow corner's header
and kit grids (section 2). Their output slews pass the slow corner's last slew index (2.5074 ns) at
0.90 V, so `impact-scan grids` first continues each cell's slew axis at the ratio of its last two
points until it reaches past the greatest output transition that the cell gives over its loads,
measured again at each new end, and then refines the grid as at every corner. Every library's
`default_max_transition` is the least last slew index of its cells. At 0.90 V and -40 C the output
of sg13g2_mux2_1 S has not passed its far threshold at the end of the arc deck's first window, so
the deck lengthens the window before it probes the edge (`decks/arc.sp`); a point that does not
settle within four doublings fails. The enable and disable decks of sg13g2_ebufn_2 fail at 0.90 V
(IS-411 and IS-415), so the cell is left out of the full build at both corners (`left_out` in
`data/library.toml`) and stands on the pending list.

`impact-scan corners --set S` looks each slow-process arc of the sweep up in the written
libraries of both corners at its reference point (bilinear), names the slower corner, or a tie,
and names the corner that is slower for most arcs. `impact-scan figures corners --set S` rebuilds
both libraries through the deck cache and prints `worst_corner_disagreements`, the arcs whose named
corner or tie differs from the slower temperature of the slow-process sweep at 0.90 V. A tie where
the sweep has a strict order is a disagreement. It is the `corners` bench of both configurations,
judged by the locked row `worst_corner`. The planted fault `tests/faults/hot_cold_swap.patch` fills
low_power_cold's arc decks with 125 C, so both libraries come from hot runs and tie, and signoff
runs it to show that the row then fails.

`make corners-report` writes `reports/corners.md`, which also gives each arc's delay at every corner
and the worst corner of each supply. Its run at commit 1cd09c9 named low_power_cold the slower
corner for all 44 slow-process arcs of the full build (ebufn_2 left out), by 12 to 21 %, in
agreement with the sweep for every arc. At the reference point each library's lookup lies within
0.11 % of the sweep's own run at 0.90 V and the same temperature.

## 12. Global against local variation

`impact-scan mc --set S` reads the kit's global section `mos_tt_stat` and local section
`mos_tt_mismatch` from `cornerMOSlv.lib` and the files that they include, and lists every `gauss`
and `agauss` parameter with its nominal, its written spread and its sigma (`gauss(nom, rvar, n)`
has the sigma |nom| rvar / n and is drawn once per circuit load, `agauss(nom, avar, n)` has avar / n
and is drawn per device instance). A line that the reader cannot parse fails the stage (IS-1301)
unless `[not_parsed]` of `data/mc.toml` lists its parameter with the reason. The kit's pmos `muew`
line lacks a comma and is listed, pmos `dphiblw` has a spread of 1e-9 of its nominal, and both
are reported as not varying. A deck of its own prints every global parameter as drawn in the
first seed's samples, and the stage fails when a held parameter prints two values or when a
spread lies more than 0.35 from the reader's sigma.

Every combinational arc of the cell set (each side state) is an instance of its own in
`decks/mc.sp`, at the first slew and the first load of its cell's committed typ_1p20V_25C grid,
1.20 V and 25 C, and each sample is one transient in which the input rises and later falls. A
deck loads one section only, because ngspice keeps the first of two definitions of the device
subcircuits with no more than a warning (IS-1313). Sample j of seed S calls `setseed` with
100000 S + j before its `mc_source`, so a sample is the same in any chunk and an instance draws
the same mismatch whatever follows it. Seeds 1 and 2 run 100 samples each under both sections, in
decks of 10 samples. A sample whose measurement fails or whose output does not settle fails the
stage. The ss, tt and ff sections run the same deck once each, and every arc's ss and ff delays
are placed on its global distribution of seed 1, in sigma and as a percentile. The three-state
enable and disable arcs are not in the decks and stand on the pending list.

The second method runs sg13g2_inv_1 A at tt with each varying global parameter (alterparam and
reset) and each transistor's own w, l, delvto and factuo (alter) one sigma up and one sigma down.
Half the difference of the two is the change per sigma, and the changes summed in quadrature
predict each edge's sigma. A prediction more than 25 % off the sampled sigma of seed 1 must stand
on the pending list as `study:mc-second:ARC/VARIATION`, and `impact-scan mc` and
`impact-scan figures mc` fail when the list and the results disagree.

`impact-scan figures mc --set S` reruns the stage through the deck cache and prints
`second_seed_worst_ps`, the greatest difference of an arc's sigma between the two seeds in the
worst arc class (global or local, combinational rise or fall). It is the `mc` bench of both
configurations, judged by the locked row `second_seed`. `make mc-report` runs the full build's
cells and writes `reports/mc.md` with a histogram of sg13g2_a21oi_1 A1 on its rising input under
each variation. Its run at commit ef68f6c gave the figures below.

| Figure | Global | Local |
|---|---|---|
| arcs (output edges) | 46 of 8 cells | 46 |
| sigma at the point | 0.70 to 6.33 ps on delays of 18.2 to 133.7 ps | 0.29 to 2.48 ps |
| sigma over mean | 3.6 to 9.2 % | 1.3 to 2.5 % |
| skew | +0.10 to +0.58 | -0.36 to +0.71 |
| worst second-seed difference | 0.900 ps (mux2_1 S rise, expected spread 0.586 ps) | 0.529 ps (mux2_1 A1 fall, expected spread 0.182 ps) |
| second method, sg13g2_inv_1 A rise and fall | -1.7 % and +14.2 % | +2.3 % and -2.3 % |
| second method, sg13g2_buf_8 gate | | -0.3 % |

ss lies 1.7 to 5.4 sigma above the global mean and ff 1.5 to 4.5 sigma below it. On 13 of the 46
arcs a corner is not a bound of the 100 samples, and every one of them is a falling output. The
widest are the series-nmos arcs of sg13g2_a21oi_1 A1 and A2, with 3 to 4 samples slower than ss and
3 faster than ff, and the same holds for xor2_1 and nor3_2 A. In CI the four cells' worst
difference is 0.406 ps (a21oi_1 A2 fall, global).

### 12.1 Square-root law

The first seed's local decks begin with chains of sg13g2_buf_8 of 1, 4 and 16 measured stages and
eight more chains of one measured stage, each driven through one unmeasured stage of the same cell
and loaded by one more, so that every measured stage sees a realistic slew and load. The arcs follow
the chains, so a chain's devices draw the same mismatch in sample j whatever arcs a set holds. One
ramp drives every chain, and its rising and falling edges travel each chain in one transient, a
window apart (`[chains]` of `data/mc.toml`, 1.2 ns at 1.20 V). A crossing of half the supply is
measured at the driver's output and at every measured stage's output. A missing crossing, or a wave
still in its chain when the next edge starts, fails the stage (IS-1351, IS-1352).

The gate sigma is sqrt((sigma_rise^2 + sigma_fall^2) / 2) pooled over the nine 1-stage chains (the
mean of their variances). The law's expected path sigma of n stages is the quadrature sum of n gate
sigmas, and `impact-scan figures mc` prints the magnitude of the measured path sigma against it as
`sqrt_ratio_error_pct_4` and `sqrt_ratio_error_pct_16`, each with the ratio and its bootstrap 90 %
interval (10,000 draws, seed 7) on lines of their own, and `sigma_trend_violations`, the steps from
1 to 4 and from 4 to 16 stages where relative sigma does not fall or absolute sigma does not rise.
The locked rows `sqrt_law_4`, `sqrt_law_16` and `sigma_trend` judge them from the `mc` bench. The
planted fault `tests/faults/linear_sigma_sum.patch` sums the gate sigmas linearly, and signoff runs
it twice, once for each square-root row, to show that the row then fails.

The second method predicts the buf_8 gate sigma as well: a 1-stage chain runs at tt with every
device of the driver, the stage and its load moved one sigma up and one down in turn, and the
quadrature sum is set against the chains' gate sigma within 25 %.

`make all` runs, with the same seed and the chains first, so that sample j of every local run draws
the same mismatch, the buf_8 chains at 0.70 V and 0.60 V (windows and steps follow the supply),
the buf_8 chains under global variation at 1.20 V, an sg13g2_inv_1 chain at 1.20 V, and the buf_8
chains on 400 samples at 1.20 V, which judge the law in `signoff/impact_scan_full.toml`. The stage
fails when the first 100 of those 400 samples are more than 0.1 ps off the first seed's local decks
(IS-1355). `reports/mc.md` gives each run's table, the changes at reduced supply against 1.20 V
bootstrapped pairwise, and a plot of sigma against n.

The run of `make mc-report` at commit ef68f6c gave the chain figures below (100 samples of seed 1
but where noted). The ratio is the measured path sigma over the law's, with its 90 % interval.

| Run | Gate sigma (ps) | Ratio, 4 stages | Ratio, 16 stages | rho | Trend violations |
|---|---|---|---|---|---|
| buf_8 local 1.20 V (CI) | 0.902 | 1.120 (1.004 to 1.232) | 1.157 (1.042 to 1.270) | 0.124 | 0 |
| buf_8 local 1.20 V, 400 samples | 0.891 | 1.127 (1.071 to 1.183) | 1.150 (1.098 to 1.202) | 0.128 | 0 |
| buf_8 local 0.70 V | 8.276 | 1.181 (1.070 to 1.289) | 1.236 (1.119 to 1.356) | 0.141 | 0 |
| buf_8 local 0.60 V | 25.190 | 1.202 (1.082 to 1.322) | 1.261 (1.131 to 1.395) | 0.164 | 0 |
| buf_8 global 1.20 V | 2.791 | 2.059 | 4.148 | 1.000 | 2 |
| inv_1 local 1.20 V | 0.703 | 1.163 (1.065 to 1.260) | 1.293 (1.165 to 1.423) | 0.313 | 0 |

The law holds for buf_8 at 1.20 V within the 25 % bound on both the CI seed and 400 samples. The
gate sigma is 9.2 times the 1.20 V value at 0.70 V and 27.9 times at 0.60 V, and the 16-stage ratio
rises to 1.236 and 1.261, the latter just past the 25 % bound that the rows apply at 1.20 V only.
The changes, +0.079 (-0.038 to +0.197) and +0.105 (-0.039 to +0.249) bootstrapped pairwise, are
ones that 100 samples cannot separate from none. Only rho rises clearly at
0.60 V (+0.041, +0.015 to +0.065). Under global variation the stages move together (rho 1.000), the
ratio is n / sqrt(n), and relative sigma no longer falls with n, so one relative sigma serves a gate
and a path alike only there. The inv_1 chain, whose stages hand each other their slew (rho 0.313),
lies at 1.293 at 16 stages, outside the bound, as the correlated prediction 1.260 expects.

## 13. Packages

The Python packages are pinned in `requirements.lock` and come from PyPI. Liberty is read and
written with liberty-parser 0.0.29, and the histograms are drawn with matplotlib 3.11.2.

The peer environment is pinned in `requirements-peer.lock` and also comes from PyPI. CharLib's
documentation asks for a fork of PySpice that is not on PyPI. PySpice 1.5, the nearest release
that PyPI serves, is used instead, with the launcher's in-memory patches above.
