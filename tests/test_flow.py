import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

from dont_use import excluded, mark
from flow_figures import read
from spice_netlist import check_exclusions

FIGURES = """\
setup_ns slow 30.9
hold_ns slow 0.72
setup_ns fast 33.5
hold_ns fast 0.099
routing_drc 2
antenna_nets 1
"""

LIBERTY = """\
library ("typical") {
    cell ("sky130_fd_sc_hd__buf_2") {
        area : 3.75;
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_1") {
        area : 6.25;
    }
}
"""


def test_worst_corner_and_violations():
    figures = read(FIGURES)
    assert figures["setup_slack_ns"] == 30.9
    assert figures["hold_slack_ns"] == 0.099
    assert figures["violations"] == 3


@pytest.mark.parametrize("line", ["hold_ns fast 0.099\n", "antenna_nets 1\n"])
def test_missing_figure_fails(line):
    with pytest.raises(ValueError):
        read(FIGURES.replace(line, ""))


@pytest.mark.parametrize("text", ["setup_ns slow nan\n", "hold_ns fast 1e+30\n", "setup_ns typical 1.0\n", "routing_drc\n", "slack 3\n"])
def test_unparsed_line_fails(text):
    with pytest.raises(ValueError):
        read(FIGURES + text)


def test_excluded_cells_are_marked():
    patterns = excluded("DONT_USE_CELLS: sky130_fd_sc_hd__lpflow_* sky130_fd_sc_hd__probe_p_8\n")
    text, marked = mark(LIBERTY, patterns)
    assert marked == ["sky130_fd_sc_hd__lpflow_isobufsrc_1"]
    assert text.count("dont_use : true;") == 1
    assert text.index("dont_use") > text.index("lpflow_isobufsrc_1")


@pytest.mark.parametrize("listing", ["", "DONT_USE_CELLS:\n"])
def test_empty_exclusions_fail(listing):
    with pytest.raises(ValueError):
        excluded(listing)


def test_netlist_with_an_excluded_cell_fails():
    module = {"cells": {"a": {"type": "sky130_fd_sc_hd__buf_2"}, "b": {"type": "sky130_fd_sc_hd__lpflow_isobufsrc_1"}}}
    check_exclusions(module, ["sky130_fd_sc_hd__probe_p_8"])
    with pytest.raises(SystemExit):
        check_exclusions(module, ["sky130_fd_sc_hd__lpflow_*"])
