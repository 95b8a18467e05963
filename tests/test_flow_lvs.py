import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import flow_lvs
from flow_lvs import read

CASES = Path(__file__).resolve().parent / "cases" / "lvs"


def case(name):
    return (CASES / f"{name}.rpt").read_text(), json.loads((CASES / f"{name}.json").read_text())


def run(monkeypatch, report):
    monkeypatch.setattr(sys, "argv", ["flow_lvs.py", str(report)])
    flow_lvs.main()


def test_unique_match_is_zero():
    figures = read(*case("match"))
    assert figures["flow_lvs"] == 0
    assert figures["sizes"] == {"layout": (3, 7), "netlist": (3, 7)}
    assert figures["nets"] == {"layout": [], "netlist": []}


def test_rewired_input_counts_its_nets():
    figures = read(*case("swapped"))
    assert figures["flow_lvs"] == 3
    assert sorted(figures["nets"]["layout"]) == ["inv_0/Y", "nand2_0/Y", "y"]
    assert sorted(figures["nets"]["netlist"]) == ["n1", "n2", "y"]


def test_missing_cell_counts_nets_and_devices():
    figures = read(*case("missing"))
    assert figures["flow_lvs"] == 5 + 4
    assert figures["devices"]["layout"] == ["sky130_fd_sc_hd__inv_1:inv_1/sky130_fd_pr__nfet_01v8:0",
                                            "sky130_fd_sc_hd__inv_1:inv_1/sky130_fd_pr__pfet_01v8_hvt:1"]
    assert len(figures["devices"]["netlist"]) == 4


@pytest.mark.parametrize("name", ["pins", "property"])
def test_mismatch_without_nets_or_devices_fails(name):
    with pytest.raises(ValueError):
        read(*case(name))


def test_report_without_final_result_fails():
    report, comparisons = case("match")
    with pytest.raises(ValueError, match="no final result"):
        read(report[:report.index("Final result:")], comparisons)


def test_empty_final_result_fails():
    report, comparisons = case("match")
    with pytest.raises(ValueError, match="not understood"):
        read(report.replace("Final result: Circuits", "Final result:\nCircuits"), comparisons)


def test_two_final_results_fail():
    report, comparisons = case("match")
    with pytest.raises(ValueError):
        read(report + report, comparisons)


def test_clean_result_with_listed_nets_fails():
    report, _ = case("match")
    _, comparisons = case("swapped")
    with pytest.raises(ValueError):
        read(report, comparisons)


@pytest.mark.parametrize("change", [
    lambda cell: cell.pop("badnets"),
    lambda cell: cell.update(badelements=[[["u1"]]]),
    lambda cell: cell.update(badnets=[[[[3, []]], []]]),
    lambda cell: cell.update(nets=[7]),
])
def test_malformed_comparison_fails(change):
    report, comparisons = case("match")
    change(comparisons[-1])
    with pytest.raises(ValueError):
        read(report, comparisons)


def test_names_print_before_the_figure(monkeypatch, capsys):
    run(monkeypatch, CASES / "swapped.rpt")
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "flow_lvs = 3"
    assert "unmatched net in the netlist: n1" in lines
    assert lines.index("unmatched net in the layout: inv_0/Y") < len(lines) - 1


def test_missing_report_fails(monkeypatch, tmp_path):
    with pytest.raises(SystemExit) as stop:
        run(monkeypatch, tmp_path / "cal_search.rpt")
    assert stop.value.code != 0


def test_missing_comparison_file_fails(monkeypatch, tmp_path):
    shutil.copy(CASES / "match.rpt", tmp_path / "cal_search.rpt")
    with pytest.raises(SystemExit) as stop:
        run(monkeypatch, tmp_path / "cal_search.rpt")
    assert stop.value.code != 0


def test_truncated_comparison_file_fails(monkeypatch, tmp_path):
    shutil.copy(CASES / "match.rpt", tmp_path / "cal_search.rpt")
    (tmp_path / "cal_search.json").write_text((CASES / "match.json").read_text()[:500])
    with pytest.raises(SystemExit) as stop:
        run(monkeypatch, tmp_path / "cal_search.rpt")
    assert stop.value.code != 0
