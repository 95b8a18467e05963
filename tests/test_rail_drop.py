import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from rail_drop import mirror_sources

NETLIST = """\
x1 xbank_s0 isum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5
x2 vdd__1 isum xbank_s0__2 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5
x3 xbank_s1 isum vdd__3 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5
x4 iout0 vcp xbank_s0 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5
x5 xbank_master isum vdd__4 vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.5
x6 xbank_srep isum vdd__5 vdd sky130_fd_pr__pfet_01v8 w=12 l=2.5
r1 vdd vdd__1 0.1
"""


def test_sources_by_group(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    found = mirror_sources(netlist)
    assert sorted(found["o0"]) == ["vdd", "vdd__1"]
    assert found["o1"] == ["vdd__3"]
    assert found["master"] == ["vdd__4"]


def test_cascodes_and_other_models_left_out(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(NETLIST)
    found = mirror_sources(netlist)
    assert "replica" not in found
    assert len(found["o0"]) == 2


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mirror_sources(tmp_path / "none.spice")
