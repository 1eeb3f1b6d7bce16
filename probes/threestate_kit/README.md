# Three-state kit probe

## 1. Testbench

The probe runs the project's own enable and disable decks of sg13g2_ebufn_2 at typ_1p20V_25C at
the kit's first, middle and last slew and load, with one value of the deck changed in each variant.
Each deck is cut to the state of one output edge. Z takes the external load (the kit's index less
the kit's Z capacitance of that edge), as in the written library.

The variants are listed below.

| Arc and edge | Written definition | Variant |
|---|---|---|
| enable fall (Z to 0) | Z crosses 50 % of the supply | Z crosses 20 % of the supply (`crossing_20`) |
| enable rise (Z to 1) | Z crosses 50 % of the supply | none |
| disable fall (1 to Z) | Z held at half the supply | Z held at 0 V (`hold_0v`) |
| disable rise (0 to Z) | Z held at half the supply | Z held at VDD (`hold_vdd`) |

## 2. Running it

The probe reads the kit from `$PDK_ROOT` and runs its decks through the project's runner, with a
cache and run folders of its own under `build/probes/threestate_kit`.

    $ PYTHONPATH=src .venv/bin/python probes/threestate_kit/threestate_kit.py run
    $ PYTHONPATH=src .venv/bin/python probes/threestate_kit/threestate_kit.py report

`run` writes `build/probes/threestate_kit/results.json` and the report. `report` writes
`report.md` in this folder again from the results, and fails on a missing or garbled results file.
The committed `report.md` names the run that made it.
