# Synthesis report parsing

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import synth  # noqa: E402
from synth import ParseError  # noqa: E402

FLAT_STAT = """
Found gzip magic in file `asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz', decompressing using zlib.

18. Printing statistics.

=== almeye_byte ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
      412        - wires
     1024        - wire bits
       27        - public wires
      311        - public wire bits
       12        - ports
      140        - port bits
      380 4.13E+01 cells
        7    0.306   AND2x2_ASAP7_75t_R
       40 1.46E+01   DFFHQNx1_ASAP7_75t_R
        3    1.094   DFFASRHQNx1_ASAP7_75t_R
        2    0.175   DHLx1_ASAP7_75t_R
      300   21.870   INVx1_ASAP7_75t_R
       28    3.256   XOR2xp5_ASAP7_75t_R

   Chip area for module '\\almeye_byte': 41.281200
     of which used for sequential elements: 15.674000 (37.97%)
"""

HIERARCHICAL_STAT = """
=== almeye_byte ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
        5        - wires
       19        - wire bits
       12    1.020 cells
        4    0.700   DFFHQNx1_ASAP7_75t_R
        8    0.320   INVx1_ASAP7_75t_R
        9        - submodules
        8        -   almeye_dq
        1        -   almeye_prbs_gen

   Chip area for module '\\almeye_byte': 1.020000
     of which used for sequential elements: 0.700000 (68.63%)

=== almeye_dq ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
       16        - wires
       20    3.000 cells
        5    1.750   DFFHQNx1_ASAP7_75t_R
       15    1.250   NAND2xp5_ASAP7_75t_R
        2        - submodules
        2        -   almeye_rx_word

   Chip area for module '\\almeye_dq': 4.200000
     of which used for sequential elements: 1.750000 (41.67%)

=== almeye_rx_word ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
        3    0.600 cells
        3    0.600   DFFHQNx1_ASAP7_75t_R

   Chip area for module '\\almeye_rx_word': 0.600000
     of which used for sequential elements: 0.600000 (100.00%)

=== almeye_prbs_gen ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
        7    0.500 cells
        7    0.500   XOR2xp5_ASAP7_75t_R

   Chip area for module '\\almeye_prbs_gen': 0.500000
     of which used for sequential elements: 0.000000 (0.00%)

=== design hierarchy ===

        +----------Count including submodules.
        |        +-Area including submodules.
        |        | 
      227   35.120 almeye_byte
       26    4.200 almeye_dq
        3    0.600 almeye_rx_word
        7    0.500 almeye_prbs_gen

        +----------Count including submodules.
        |        +-Area including submodules.
        |        | 
      227   35.120 cells
       92   32.200   DFFHQNx1_ASAP7_75t_R
        8    0.320   INVx1_ASAP7_75t_R
      120    2.000   NAND2xp5_ASAP7_75t_R
        7    0.500   XOR2xp5_ASAP7_75t_R
        9   34.100 submodules
        8   33.600   almeye_dq
        1    0.500   almeye_prbs_gen

   Chip area for top module '\\almeye_byte': 35.120000
     of which used for sequential elements: 32.200000 (91.69%)
"""

LIBERTY = """
library (asap7sc7p5t_SEQ_RVT_SS_nldm_220123) {
  time_unit : "1ps";
  cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    cell_footprint : DFFHQNx1;
    ff (IQN,IQNN) {
      clocked_on : "CLK";
    }
  }
  cell (DHLx1_ASAP7_75t_R) {
    latch (IQ,IQN) {
      enable : "CLK";
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    pin (Y) {
      function : "(!A)";
      timing () {
        cell_rise (delay_template_7x7) {
        }
      }
    }
  }
}
"""

UNITS = """ time 1ps
 capacitance 1fF
 resistance 1kohm
 voltage 1v
"""

SETUP_PATH = """Startpoint: dq[2].lane.slip[0]$_DFF_P_
            (rising edge-triggered flip-flop clocked by clk_core)
Endpoint: dq[2].lane.counts[2][10]$_DFF_P_
          (rising edge-triggered flip-flop clocked by clk_core)
Path Group: clk_core
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk_core (rise edge)
   0.0000    0.0000   clock network delay (ideal)
  52.1000   52.1000 ^ dq[2].lane.slip[0]$_DFF_P_/QN (DFFHQNx1_ASAP7_75t_R)
2924.9000 2977.0000 v dq[2].lane.counts[2][10]$_DFF_P_/D (DFFHQNx1_ASAP7_75t_R)
           2977.0000   data arrival time

2000.0000 2000.0000   clock clk_core (rise edge)
 -24.5000 1975.5000   library setup time
          1975.5000   data required time
-------------------------------------------------------------
          1975.5000   data required time
         -2977.0000   data arrival time
-------------------------------------------------------------
         -1001.5000   slack (VIOLATED)

"""

LANE_PATH = """Startpoint: rx_data[9] (input port clocked by rx_clk1)
Endpoint: dq[1].lane.receive.memory[0][1]$_DFFE_PP_ (rising edge-triggered flip-flop clocked by rx_clk1)
Path Group: rx_clk1
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
 100.0000  100.0000 v input external delay
  50.0000  150.0000 v dq[1].lane.receive.memory[0][1]$_DFFE_PP_/D (DFFHQx4_ASAP7_75t_R)
           150.0000   data arrival time
-------------------------------------------------------------
           460.0000   data required time
          -150.0000   data arrival time
-------------------------------------------------------------
           310.0000   slack (MET)

"""

RECOVERY_PATH = """Startpoint: reset_sync[1]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk_core)
Endpoint: auto_start$_DFFE_PN1P_
          (recovery check against rising-edge clock clk_core)
Path Group: asynchronous
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
26224.9297 26224.9297 ^ auto_start$_DFFE_PN1P_/SETN (DFFASRHQNx1_ASAP7_75t_R)
          26224.9297   data arrival time
-------------------------------------------------------------
          -6571.7851   data required time
          26224.9297   data arrival time
-------------------------------------------------------------
         -32796.7148   slack (VIOLATED)

"""

PATHS = RECOVERY_PATH + "\n" + SETUP_PATH + "\n" + LANE_PATH
MET_PATH = SETUP_PATH.replace("-1001.5000   slack (VIOLATED)", "  37.2500   slack (MET)")


def test_flat_stat():
    print("flat stat: counts, types and area")
    stat = synth.parse_stat(FLAT_STAT, "almeye_byte")
    assert stat["cells"] == 380
    assert stat["types"]["DFFHQNx1_ASAP7_75t_R"] == 40
    assert stat["types"]["INVx1_ASAP7_75t_R"] == 300
    assert stat["area"] == pytest.approx(41.2812)
    assert stat["modules"] == {"almeye_byte": (1, 380)}


def test_hierarchical_stat():
    print("hierarchical stat: totals with submodules and instance counts")
    stat = synth.parse_stat(HIERARCHICAL_STAT, "almeye_byte")
    assert stat["cells"] == 227
    assert stat["types"]["DFFHQNx1_ASAP7_75t_R"] == 92
    assert stat["area"] == pytest.approx(35.12)
    assert stat["modules"]["almeye_byte"] == (1, 227)
    assert stat["modules"]["almeye_dq"] == (8, 26)
    assert stat["modules"]["almeye_rx_word"] == (16, 3)
    assert stat["modules"]["almeye_prbs_gen"] == (1, 7)


def test_flip_flops_from_liberty():
    print("liberty: flip-flops and latches by cell")
    cells, flops, latches, wire_load = synth.parse_liberty_cells(LIBERTY)
    assert cells == {"DFFHQNx1_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"}
    assert flops == {"DFFHQNx1_ASAP7_75t_R"}
    assert latches == {"DHLx1_ASAP7_75t_R"}
    assert not wire_load
    assert synth.parse_liberty_cells(LIBERTY.replace("  time_unit", "  default_wire_load : \"5K\";\n"))[3]


def test_flip_flops_of_a_netlist():
    print("flip-flops and latches of the flat stat, from the Liberty groups")
    stat = synth.parse_stat(FLAT_STAT, "almeye_byte")
    _, flops, latches, _ = synth.parse_liberty_cells(LIBERTY.replace(
        "  cell (INVx1", "  cell (DFFASRHQNx1_ASAP7_75t_R) {\n    ff (IQN,IQNN) {\n    }\n  }\n  cell (INVx1"))
    assert synth.sequential_counts(stat["types"], flops, latches) == (43, 2)


@pytest.mark.parametrize("garble, reason", [
    (lambda text: text.replace("      380 4.13E+01 cells", "      381 4.13E+01 cells"), "add up"),
    (lambda text: text.replace("      300   21.870   INVx1", "      3OO   21.870   INVx1"), "add up"),
    (lambda text: text.replace(" cells\n", " cels\n"), "no cell count"),
    (lambda text: text.replace("Chip area for module", "Chip are for module"), "no chip area"),
    (lambda text: text.replace("=== almeye_byte ===", "=== almeye_dq ==="), "instead of"),
    (lambda text: text.split("=== almeye_byte ===")[0], "no module section"),
    (lambda text: "", "no module section"),
])
def test_garbled_flat_stat(garble, reason):
    print(f"garbled flat stat must fail: {reason}")
    with pytest.raises(ParseError, match=reason):
        synth.parse_stat(garble(FLAT_STAT), "almeye_byte")


@pytest.mark.parametrize("garble, reason", [
    (lambda text: text.replace("      227   35.120 almeye_byte", "      226   35.120 almeye_byte"), "hierarchy total"),
    (lambda text: text.replace("      120    2.000   NAND2", "      121    2.000   NAND2"), "add up"),
    (lambda text: text.replace("=== design hierarchy ===\n\n        +----------Count including submodules.\n",
                               "=== design hierarchy ===\n\n"), "two blocks"),
    (lambda text: text.replace("=== almeye_prbs_gen ===", "=== almeye_prbs ==="), "no section"),
])
def test_garbled_hierarchical_stat(garble, reason):
    print(f"garbled hierarchical stat must fail: {reason}")
    with pytest.raises(ParseError, match=reason):
        synth.parse_stat(garble(HIERARCHICAL_STAT), "almeye_byte")


def test_timing_in_ns():
    print("timing: ps report turned into ns, setup and recovery apart, start and end points")
    timing = synth.timing_figures(UNITS, "worst slack max -32796.7148\n", PATHS, "registers 6863\n")
    setup, recovery = timing["setup"], timing["recovery"]
    assert setup["slack_ns"] == pytest.approx(-1.0015)
    assert setup["start"] == "dq[2].lane.slip[0]$_DFF_P_ (rising edge-triggered flip-flop clocked by clk_core)"
    assert setup["end"].startswith("dq[2].lane.counts[2][10]$_DFF_P_ (rising")
    assert setup["group"] == "clk_core"
    assert recovery["slack_ns"] == pytest.approx(-32.7967148)
    assert recovery["end"] == "auto_start$_DFFE_PN1P_ (recovery check against rising-edge clock clk_core)"
    assert timing["registers"] == 6863
    met = synth.timing_figures(UNITS.replace("1ps", "1ns"), "worst slack max 37.25\n", MET_PATH, "registers 1\n")
    assert met["setup"]["slack_ns"] == pytest.approx(37.25)
    assert met["recovery"] is None


@pytest.mark.parametrize("paths", [SETUP_PATH + LANE_PATH, LANE_PATH + SETUP_PATH])
def test_worst_setup_in_either_order(paths):
    print("timing: the worse of two path groups wins in both orders")
    timing = synth.timing_figures(UNITS, "worst slack max -1001.5\n", paths, "registers 2\n")
    assert timing["setup"]["slack_ns"] == pytest.approx(-1.0015)
    assert timing["setup"]["start"].startswith("dq[2].lane.slip[0]")
    assert timing["recovery"] is None


def test_time_units():
    print("time units: ps, ns, 10ps")
    assert synth.parse_time_unit(" time 1ps\n") == pytest.approx(1e-3)
    assert synth.parse_time_unit(" time 1ns\n") == pytest.approx(1.0)
    assert synth.parse_time_unit(" time 10ps\n") == pytest.approx(1e-2)
    with pytest.raises(ParseError):
        synth.parse_time_unit(" time 1parsec\n")
    with pytest.raises(ParseError):
        synth.parse_time_unit(" capacitance 1fF\n")


@pytest.mark.parametrize("worst, path", [
    ("worst slack max -1001.5000\n", MET_PATH),
    ("worst slack max 37.2500\n", SETUP_PATH),
])
def test_worst_slack_must_match_the_path(worst, path):
    print("timing: the worst slack and the worst path disagree, in both orders")
    with pytest.raises(ParseError, match="differs"):
        synth.timing_figures(UNITS, worst, path, "registers 1\n")


@pytest.mark.parametrize("units, worst, path, registers, reason", [
    (UNITS, "worst slack max INF\n", SETUP_PATH, "registers 1\n", "no path is constrained"),
    (UNITS, "worst slack max -1OO1.5\n", SETUP_PATH, "registers 1\n", "worst slack is"),
    (UNITS, "", SETUP_PATH, "registers 1\n", "no worst slack"),
    (UNITS, "worst slack max -1001.5000\n", "No paths found.\n", "registers 1\n", "found no path"),
    (UNITS, "worst slack max -1001.5000\n", "", "registers 1\n", "printed no path"),
    (UNITS, "worst slack max -1001.5000\n", SETUP_PATH.replace("Endpoint", "Endpiont"), "registers 1\n",
     "without its endpoint"),
    (UNITS, "worst slack max -1001.5000\n", SETUP_PATH.replace("Path Type: max", "Path Type: min"),
     "registers 1\n", "not a max path"),
    (UNITS, "worst slack max -1001.5000\n", SETUP_PATH.replace("Path Group: clk_core\n", ""),
     "registers 1\n", "no path group"),
    (UNITS, "worst slack max -1001.5000\n", SETUP_PATH.replace("-1001.5000   slack", "-1001.5OOO   slack"),
     "registers 1\n", "0 slack lines"),
    (UNITS, "worst slack max -1001.5000\n", SETUP_PATH.replace("(VIOLATED)", "(MET)"), "registers 1\n",
     "marked MET"),
    (UNITS, "worst slack max -32796.7148\n", RECOVERY_PATH, "registers 1\n", "no setup path"),
    (UNITS, "worst slack max -1001.5000\n", SETUP_PATH, "", "no register count"),
    ("", "worst slack max -1001.5000\n", SETUP_PATH, "registers 1\n", "no time unit"),
])
def test_garbled_timing(units, worst, path, registers, reason):
    print(f"garbled timing must fail: {reason}")
    with pytest.raises(ParseError, match=reason):
        synth.timing_figures(units, worst, path, registers)
