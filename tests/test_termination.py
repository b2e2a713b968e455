# Termination sizing

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
import termination  # noqa: E402

CELL = """* input buffer
.subckt inbuf vinp vinn bufp bufn vbnh vcc vss
xrtp vinp ctap vss rppd w=6u l=0.885u ; 50 ohm
xrtn vinn ctap vss rppd w=6u l=0.885u
xrb1 vcc ctap vss rppd w=1u l=1.8u
.ends inbuf
"""


def test_terminations_read_from_a_cell():
    assert termination.terminations(CELL, "inbuf") == (6.0, 0.885)


@pytest.mark.parametrize("first, second", [("0.885u", "1.02u"), ("1.02u", "0.885u")])
def test_unequal_pair_fails(first, second):
    text = CELL.replace("vss rppd w=6u l=0.885u ; 50", f"vss rppd w=6u l={first} ; 50")
    text = text.replace("xrtn vinn ctap vss rppd w=6u l=0.885u", f"xrtn vinn ctap vss rppd w=6u l={second}")
    with pytest.raises(termination.TerminationError):
        termination.terminations(text, "inbuf")


def test_missing_or_other_device_fails():
    without = "\n".join(line for line in CELL.splitlines() if not line.startswith("xrtn"))
    with pytest.raises(termination.TerminationError):
        termination.terminations(without, "inbuf")
    with pytest.raises(termination.TerminationError):
        termination.terminations(CELL.replace("ctap vss rppd w=6u l=0.885u ;", "ctap vss rsil w=6u l=0.885u ;"), "inbuf")


def test_resistances_read_from_the_printed_lines():
    text = "Circuit: rppd\nr0 = 4.994048e+01\nr1 = 5.425e+01\nRESISTANCES DONE\n"
    assert termination.resistances(text, 2) == [pytest.approx(49.94048), pytest.approx(54.25)]


@pytest.mark.parametrize("text", [
    "r0 = 4.994048e+01\nr1 = 5.425e+01\n",
    "r0 = 4.994048e+01\nRESISTANCES DONE\n",
    "r0 = 4.99x4048e+01\nr1 = 5.425e+01\nRESISTANCES DONE\n",
    "r0 = -4.994048e+01\nr1 = 5.425e+01\nRESISTANCES DONE\n",
])
def test_short_or_garbled_output_fails(text):
    with pytest.raises(termination.TerminationError):
        termination.resistances(text, 2)


def test_length_for_a_known_line():
    # 260 ohm a square on 6 um and 11.67 ohm of heads, as the kit's typical rppd
    line = [11.67 + 260 * length / 6 for length in (1.0, 1.1)]
    exact, best = termination.length_for((1.0, 1.1), line, 50.0, 0.005)
    assert exact == pytest.approx(0.8845, abs=1e-4)
    assert best == pytest.approx(0.885)


def test_length_for_refuses_a_falling_line():
    with pytest.raises(termination.TerminationError):
        termination.length_for((1.0, 1.1), [55.0, 54.0], 50.0, 0.005)


def test_corners_follow_the_locked_limits():
    corners = termination.judged_corners()
    assert corners == {"tt": ("res_typ", 27.0), "slow": ("res_wcs", 85.0), "fast": ("res_bcs", 0.0)}


def test_missing_kit_rules_fail(tmp_path):
    with pytest.raises(termination.TerminationError):
        termination.kit_rules(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text('{"techParams": {"grid": 0.005}}')
    with pytest.raises(termination.TerminationError):
        termination.kit_rules(tmp_path / "garbled.json")
