# Sweep step probe

## 1. Testbench

The probe runs the sweep deck (`decks/sweep.sp`) of sg13g2_a21oi_1 at the slow process, at -40 C
and 125 C, over every supply of `data/study.toml`, once with the sweep's own settings (250 points a
window and at least 20 steps in the output's slew band) and once with 1000 points and 80 steps. It
prints the greatest difference in delay between the two over every arc, edge and supply.

    $ PYTHONPATH=src .venv/bin/python probes/sweep_step/sweep_step.py

## 2. Result

The run at commit f3ca380 printed the figures below. The temperature slope of sg13g2_a21oi_1 A1
at ss changes sign between 1.10 V and 1.15 V on the rising output, where -40 C is 1.0 % slower
than 125 C at 1.10 V, so a step error of 0.3 % leaves the sign of each per-cent difference intact.

| Temperature | Greatest difference |
|---|---|
| -40 C | 0.32 % |
| 125 C | 0.20 % |

A settling tolerance of 0.2 % of the supply in place of 1 % moved no delay closer to the fine
run (0.40 % at -40 C), so the sweep keeps the arc deck's 1 %.
