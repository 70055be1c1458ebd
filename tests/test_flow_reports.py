import shutil
from pathlib import Path

import pytest

from flow import reports

CASE = Path(__file__).parent / "cases" / "flow_reports"


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def figures_printed(capsys, work):
    assert reports.main(["reports", str(work)]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_figures_of_a_known_flow(work, capsys):
    figures = figures_printed(capsys, work)
    assert figures["route_violations"] == 3
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.412)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.187)
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.930)
    assert figures["hold_slack_fast_ns"] == pytest.approx(-0.061)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["core_period_ns"] == pytest.approx(7.2)
    assert figures["word_period_ns"] == pytest.approx(3.6)
    assert figures["typical_cells"] == 2630
    assert figures["typical_cell_area_um2"] == pytest.approx(25125)
    assert figures["typical_die_area_um2"] == pytest.approx(61234.5)
    assert figures["typical_power_uw"] == pytest.approx(6106.816)


@pytest.mark.parametrize(
    "name, old, new",
    [
        ("timing/slow.rpt", "worst slack min 0.187", "worst slack min 0.187 ns"),
        ("timing/fast.rpt", "worst slack max 2.930\n", ""),
        ("timing/fast.rpt", "clk_core                  7.20", "clk_core                  ?"),
        ("timing/slow.sdc", "set_timing_derate -late 1.0500", "set_timing_derate -late -cell_delay 1.0500"),
        ("timing/fast.sdc", "set_timing_derate -early 0.9400\n", ""),
        ("timing/typical.rpt", "Total                3.9", "Total                ?"),
        ("logs/sky130hd/grulock_logic/base/5_2_route.json", 'drc_errors": 3,', 'drc_errors": 3,,'),
        ("logs/sky130hd/grulock_logic/base/5_2_route.json", "detailedroute__route__drc_errors", "drc"),
    ],
)
def test_a_garbled_report_fails(work, capsys, name, old, new):
    path = work / name
    text = path.read_text()
    garbled = text.replace(old, new)
    assert garbled != text
    path.write_text(garbled)
    assert reports.main(["reports", str(work)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize(
    "name",
    ["timing/slow.rpt", "timing/fast.sdc", "timing/typical.rpt", "logs/sky130hd/grulock_logic/base/5_2_route.json"],
)
def test_a_missing_report_fails(work, name):
    (work / name).unlink()
    assert reports.main(["reports", str(work)]) == 1


def test_an_empty_report_fails(work):
    (work / "timing" / "slow.rpt").write_text("")
    assert reports.main(["reports", str(work)]) == 1
