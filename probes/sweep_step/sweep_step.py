# ---------------------------------------------------------------------------
# sweep_step.py   Sweep deck against one of finer steps
# ---------------------------------------------------------------------------
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from impact_scan import arcs, kit, spice, sweep

CELL = "sg13g2_a21oi_1"
SETTINGS = {"base": (250, 20), "fine": (1000, 80)}


def run(process: str, temp: float, points: int, steps: int) -> list[dict]:
    plan = sweep.study()
    kit_data = kit.load_kit(plan.reference_corner)
    deck = sweep.sweep_deck(CELL, kit_data["cells"][CELL], arcs.load_arcs()[CELL], process, temp,
                            kit_data["header"], plan)
    text = deck.text.replace("let points         = 250", f"let points         = {points}")
    text = text.replace(f"let steps_per_edge = {plan.steps_per_edge}", f"let steps_per_edge = {steps}")
    with tempfile.TemporaryDirectory() as folder:
        return spice.run_deck(spice.Deck(deck.name, text, deck.check), Path(folder) / "cache", Path(folder) / "runs")


def worst_pct(first: list[dict], second: list[dict]) -> float:
    return max(abs(a / b - 1) * 100 for x, y in zip(first, second) for edge in sweep.EDGES
               for a, b in zip(x["delays"][edge], y["delays"][edge]))


def main() -> int:
    jobs = [("ss", temp, name) for temp in (-40.0, 125.0) for name in SETTINGS]
    with ThreadPoolExecutor(len(jobs)) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(job[0], job[1], *SETTINGS[job[2]]), jobs)))
    for temp in (-40.0, 125.0):
        print(f"{CELL} at ss and {temp:g} C: 250 points and 20 steps per edge against 1000 and 80, worst "
              f"{worst_pct(results[('ss', temp, 'base')], results[('ss', temp, 'fine')]):.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
