# Enable history probe

The probe shows how sg13g2_ebufn_2's enable arc depends on the way its floating output reached the
other rail. Both decks let TE_B fall over 4.18 ns (2.5074 ns from 20 % to 80 %) with A high and
6.718 fF on Z at typ_1p20V_25C, and measure Z's 50 % crossing after TE_B's.

| Deck | Z before the enabling edge |
|---|---|
| `after_disable.sp` | driven high, disabled, pulled to 0 V through 4.87 kOhm and let go, as in signoff's arcs deck |
| `operating_point.sp` | held at 0 V by `.ic` on the operating point only, as in `decks/enable.sp` |

Run each deck with `PDK=ihp-sg13g2 ngspice -b DECK` from a folder that holds the kit's
`.spiceinit`. The paths name the kit under `/opt/pdk`.

The run on 2026-12-19 printed the figures below. The node between XP2 and XP3 (`net2`) keeps
more charge after the recent disable, and Z starts to rise earlier.

| Deck | net2 at 6.08 ns | Delay |
|---|---|---|
| `after_disable.sp` | 0.368 V | -29.2 ps |
| `operating_point.sp` | 0.189 V | -12.6 ps |
