# ---------------------------------------------------------------------------
# test_sta_load.py   OpenSTA's load on a three-state output
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from impact_scan.corners import ROOT
from impact_scan.grids import interpolate

SAMPLE = ROOT / "liberty" / "impact_scan_typ_1p20V_25C.lib"
CELL = "sg13g2_ebufn_2"
SET_LOAD = 0.001
DIGITS = 6
PRINTED = 10 ** -DIGITS
MARKS = {"rise": "^", "fall": "v"}

NETLIST = f"""module ebufn_net (a, te_b, z);
  input a;
  input te_b;
  output z;
  {CELL} u1 (.A(a), .TE_B(te_b), .Z(z));
endmodule
"""


@pytest.fixture(scope="module")
def written():
    cells = parse_liberty(SAMPLE.read_text()).get_groups("cell", CELL)
    assert len(cells) == 1, f"{SAMPLE.name} holds no {CELL}; regenerate the sample"
    cell = cells[0]
    z = cell.get_group("pin", "Z")
    assert z["three_state"].value == "TE_B"
    arc = next(group for group in z.get_groups("timing")
               if group["related_pin"].value == "A" and group["timing_type"] == "combinational")
    tables = {}
    for kind in ("cell_rise", "cell_fall"):
        table = arc.get_group(kind)
        tables[kind] = (table.get_array("index_1")[0].tolist(), table.get_array("index_2")[0].tolist(),
                        table.get_array("values").tolist())
    return {"rise": z["rise_capacitance"], "fall": z["fall_capacitance"], "tables": tables}


def number(pattern, text, where):
    found = re.search(pattern + r" = (-?[0-9.]+(?:e-?\d+)?)", text, re.MULTILINE)
    assert found, f"no '{pattern}' line in report_dcalc for {where}:\n{text}"
    return float(found.group(1))


@pytest.fixture(scope="module")
def reported(written, tmp_path_factory):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on the PATH"
    # between the first two slews, so the lookup interpolates along the slew axis
    slew = round(sum(written["tables"]["cell_rise"][0][:2]) / 2, DIGITS)
    folder = tmp_path_factory.mktemp("sta")
    (folder / "ebufn_net.v").write_text(NETLIST)
    (folder / "load.tcl").write_text(f"""read_liberty {{{SAMPLE}}}
read_verilog ebufn_net.v
link_design ebufn_net
set_load {SET_LOAD} [get_ports z]
set_input_transition {slew} [get_ports a]
set_case_analysis 0 [get_ports te_b]
report_dcalc -from u1/A -to u1/Z -digits {DIGITS}
""")
    run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "load.tcl"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"sta exited with {run.returncode}:\n{run.stdout}\n{run.stderr}"

    # One block per output edge
    edges = {}
    for edge, mark in MARKS.items():
        header = f"A {mark} -> Z {mark}"
        assert header in run.stdout, f"no '{header}' arc in report_dcalc:\n{run.stdout}"
        block = run.stdout.split(header, 1)[1].split("\nA ", 1)[0]
        edges[edge] = {"slew": number("input_net_transition", block, header),
                       "load": number("total_output_net_capacitance", block, header),
                       "delay": number("^Delay", block, header)}
    return slew, edges


@pytest.mark.parametrize("edge", MARKS)
def test_sta_looks_z_up_at_the_set_load_plus_its_written_capacitance(written, reported, edge):
    slew, edges = reported
    seen = edges[edge]
    load = SET_LOAD + written[edge]
    assert seen["slew"] == pytest.approx(slew, abs=PRINTED)
    assert seen["load"] == pytest.approx(load, abs=PRINTED)
    assert seen["delay"] == pytest.approx(interpolate(*written["tables"][f"cell_{edge}"], slew, load), abs=PRINTED)


@pytest.mark.parametrize("edge", MARKS)
def test_a_lookup_at_the_set_load_alone_misses_what_sta_reports(written, reported, edge):
    slew, edges = reported
    bare = interpolate(*written["tables"][f"cell_{edge}"], slew, SET_LOAD)
    assert abs(bare - edges[edge]["delay"]) > PRINTED


def test_rise_and_fall_tables_sit_on_one_external_load_axis(written):
    """Z's rise and fall capacitances differ, so the two index_2 rows less their
    own edge's capacitance only meet when the writer put the capacitance in. A
    writer that left it out writes equal rows, which the STA check alone misses:
    OpenSTA and the lookup here would still agree on the same table."""
    rise = [load - written["rise"] for load in written["tables"]["cell_rise"][1]]
    fall = [load - written["fall"] for load in written["tables"]["cell_fall"][1]]
    assert abs(written["rise"] - written["fall"]) > PRINTED
    assert rise == pytest.approx(fall, abs=PRINTED)
