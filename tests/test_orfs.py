# ORFS flow settings

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from almeye import orfs  # noqa: E402

PRINTED = ("make: Entering directory '/opt/orfs/flow'\nLIB_FILES: /lib/a.lib.gz /lib/b.lib   \n"
           "DONT_USE_CELLS: *x1p*_ASAP7* SDF* ICG*\nSYNTH_ARGS: \nPLACE_DENSITY:0.45\nmake: Nothing to be done\n")

# a flow of one make rule, like ORFS's print-NAME
FLOW_MAKEFILE = """include $(DESIGN_CONFIG)
print-%:
\t$(info $*: $($*))
\t@true
"""


def test_values_are_split_into_words():
    print("flow variables: values split, empty values kept")
    values = orfs.parse_variables(PRINTED, ["LIB_FILES", "DONT_USE_CELLS", "SYNTH_ARGS", "PLACE_DENSITY"])
    assert values["LIB_FILES"] == ["/lib/a.lib.gz", "/lib/b.lib"]
    assert values["DONT_USE_CELLS"] == ["*x1p*_ASAP7*", "SDF*", "ICG*"]
    assert values["SYNTH_ARGS"] == []
    assert values["PLACE_DENSITY"] == ["0.45"]


def test_missing_value_fails():
    print("flow variables: a name the flow did not print fails")
    with pytest.raises(orfs.FlowVariableError, match="CORNER"):
        orfs.parse_variables(PRINTED, ["LIB_FILES", "CORNER"])
    with pytest.raises(orfs.FlowVariableError, match="LIB_FILES"):
        orfs.parse_variables("LIB_FILES /lib/a.lib\n", ["LIB_FILES"])
    with pytest.raises(orfs.FlowVariableError):
        orfs.parse_variables("", ["LIB_FILES"])


def test_empty_value_fails_where_it_must_be_defined():
    print("flow variables: an empty value fails where a value is needed")
    assert orfs.parse_variables(PRINTED, ["LIB_FILES"], defined=True)["LIB_FILES"][1] == "/lib/b.lib"
    with pytest.raises(orfs.FlowVariableError, match="does not define SYNTH_ARGS"):
        orfs.parse_variables(PRINTED, ["LIB_FILES", "SYNTH_ARGS"], defined=True)


def test_read_variables_asks_make(tmp_path):
    print("flow variables: read through make from a design config")
    (tmp_path / "Makefile").write_text(FLOW_MAKEFILE)
    config = tmp_path / "config.mk"
    config.write_text("export DIE_AREA = 0 0 138.24 138.24\nexport SDC_FILE =\nexport NUM_CORES ?= 8\n")
    values = orfs.read_variables(tmp_path, config, tmp_path / "work", ["DIE_AREA", "NUM_CORES"],
                                 extra=["NUM_CORES=4"], defined=True)
    assert values == {"DIE_AREA": ["0", "0", "138.24", "138.24"], "NUM_CORES": ["4"]}
    with pytest.raises(orfs.FlowVariableError, match="does not define SDC_FILE"):
        orfs.read_variables(tmp_path, config, tmp_path / "work", ["SDC_FILE"], defined=True)


def test_make_that_stops_fails(tmp_path):
    print("flow variables: a config that make cannot read fails")
    (tmp_path / "Makefile").write_text(FLOW_MAKEFILE)
    with pytest.raises(orfs.FlowVariableError, match="stopped with"):
        orfs.read_variables(tmp_path, tmp_path / "missing.mk", tmp_path / "work", ["DIE_AREA"])


def test_print_command_names_the_design():
    command = orfs.print_command("/opt/orfs/flow", "/design/config.mk", "/runs/top", ["RCX_RULES"], ["NUM_CORES=4"])
    print(f"print command: {' '.join(command)}")
    assert command == ["make", "-s", "-C", "/opt/orfs/flow", "DESIGN_CONFIG=/design/config.mk", "WORK_HOME=/runs/top",
                       "NUM_CORES=4", "print-RCX_RULES"]
