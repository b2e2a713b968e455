# Monitor flow figure tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402

TIMING = CASES / "monitor_timing.txt"
ROUTE_DRC = CASES / "monitor_route_drc.rpt"
DRC = CASES / "monitor_drc.lyrdb"

CLEAN_DRC = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>malva_monitor</top-cell>
 <categories>
 </categories>
 <items>
 </items>
</report-database>
"""


def timing_file(path, slacks, antenna=0, unrouted=0):
    lines = [f"slack {corner} {check} {value}" for (corner, check), value in slacks.items()]
    lines += [f"antenna_nets {antenna}", f"unrouted_nets {unrouted}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def slacks(**values):
    result = {("slow", "setup"): 0.5, ("slow", "hold"): 0.5, ("fast", "setup"): 0.5, ("fast", "hold"): 0.5}
    for name, value in values.items():
        corner, check = name.split("_")
        result[(corner, check)] = value
    return result


def test_known_figures():
    # the recorded case: hold at fast is the worst, and two plus two violations
    values = figures.figures(TIMING, ROUTE_DRC, DRC)
    assert values["worst_slack_ns"] == pytest.approx(0.0231)
    assert values["setup_slack_slow_ns"] == pytest.approx(0.0412)
    assert values["route_drc_violations"] == 2
    assert values["klayout_drc_violations"] == 2
    assert values["violations"] == 4


@pytest.mark.parametrize("name", ["slow_setup", "slow_hold", "fast_setup", "fast_hold"])
def test_worst_slack_from_each_place(tmp_path, name):
    # the lowest of four unequal slacks wins wherever it stands
    path = timing_file(tmp_path / "timing.txt", slacks(**{name: 0.013}))
    values = figures.figures(path, ROUTE_DRC, DRC)
    assert values["worst_slack_ns"] == pytest.approx(0.013)


def test_worst_slack_in_both_orders(tmp_path):
    # swap two unequal slacks and keep the sign of a violation
    first = figures.figures(timing_file(tmp_path / "a.txt", slacks(slow_setup=-0.021, fast_hold=0.04)), ROUTE_DRC, DRC)
    second = figures.figures(timing_file(tmp_path / "b.txt", slacks(slow_setup=0.04, fast_hold=-0.021)), ROUTE_DRC, DRC)
    assert first["worst_slack_ns"] == pytest.approx(-0.021)
    assert second["worst_slack_ns"] == pytest.approx(-0.021)


def test_every_violation_counts(tmp_path):
    # antenna and unrouted nets add to the router and KLayout counts
    path = timing_file(tmp_path / "timing.txt", slacks(), antenna=3, unrouted=1)
    clean = tmp_path / "clean.lyrdb"
    clean.write_text(CLEAN_DRC)
    empty = tmp_path / "route.rpt"
    empty.write_text("")
    assert figures.figures(path, empty, clean)["violations"] == 4
    assert figures.figures(path, ROUTE_DRC, clean)["violations"] == 6
    assert figures.figures(path, ROUTE_DRC, DRC)["violations"] == 8


def test_clean_reports_give_zero(tmp_path):
    clean = tmp_path / "clean.lyrdb"
    clean.write_text(CLEAN_DRC)
    empty = tmp_path / "route.rpt"
    empty.write_text("")
    assert figures.count_drc_items(clean) == 0
    assert figures.count_route_violations(empty) == 0


@pytest.mark.parametrize(
    "text",
    [
        "slack slow setup 0.1\nslack slow hold 0.1\nslack fast setup 0.1\nantenna_nets 0\nunrouted_nets 0\n",
        "slack slow setup 0.1\nslack slow hold 0.1\nslack fast setup 0.1\nslack fast hold 0.1\nantenna_nets 0\n",
        "slack slow setup 0.1\nslack slow setup 0.2\nslack slow hold 0.1\nslack fast setup 0.1\nslack fast hold 0.1\n"
        "antenna_nets 0\nunrouted_nets 0\n",
        "slack slow setup abc\nslack slow hold 0.1\nslack fast setup 0.1\nslack fast hold 0.1\nantenna_nets 0\n"
        "unrouted_nets 0\n",
        "slack slow setup 1e30\nslack slow hold 0.1\nslack fast setup 0.1\nslack fast hold 0.1\nantenna_nets 0\n"
        "unrouted_nets 0\n",
        "slack typical setup 0.1\n",
        "antenna_nets -1\n",
        "worst slack max 0.1\n",
    ],
)
def test_garbled_timing_fails(tmp_path, text):
    path = tmp_path / "timing.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        figures.read_timing(path)


def test_garbled_reports_fail(tmp_path):
    route = tmp_path / "route.rpt"
    route.write_text("  violation type: Short\n    something else\n")
    with pytest.raises(ValueError):
        figures.count_route_violations(route)

    truncated = tmp_path / "truncated.lyrdb"
    truncated.write_text(DRC.read_text()[:400])
    with pytest.raises(ValueError):
        figures.count_drc_items(truncated)

    no_items = tmp_path / "no_items.lyrdb"
    no_items.write_text("<report-database><categories/></report-database>")
    with pytest.raises(ValueError):
        figures.count_drc_items(no_items)


def test_missing_files_fail(tmp_path):
    for call in (figures.read_timing, figures.count_route_violations, figures.count_drc_items):
        with pytest.raises(ValueError):
            call(tmp_path / "absent")


def test_main_prints_figures_and_fails_cleanly(tmp_path, capsys):
    assert figures.main(["--timing", str(TIMING), "--route-drc", str(ROUTE_DRC), "--drc", str(DRC)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "worst_slack_ns = 0.0231" in lines
    assert "violations = 4" in lines

    assert figures.main(["--timing", str(tmp_path / "absent"), "--route-drc", str(ROUTE_DRC), "--drc", str(DRC)]) == 1
