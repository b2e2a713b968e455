#!/usr/bin/env python3
"""MALVA 50 ohm terminations"""

import argparse
import json
import re
import shutil
import sys
import tomllib
from pathlib import Path

import sweep

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ROOT / "signoff" / "malva.limits.toml"
TECH = sweep.PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
CELLS = ("inbuf", "clkin", "outdrv")
DEVICES = ("xrtp", "xrtn")
JUDGED = ("tt", "slow", "fast")
TARGET = 50.0
PROBE = 0.01
SPAN = 0.1
LIBRARY = {None: "res_typ", "wcs": "res_wcs", "bcs": "res_bcs"}


class TerminationError(Exception):
    pass


def micron(text):
    match = re.fullmatch(r"([\d.]+(?:e-?\d+)?)(u?)", text.strip().lower())
    if not match:
        raise TerminationError(f"'{text}' is no length in um")
    return float(match[1]) * (1.0 if match[2] else 1e6)


def terminations(text, cell):
    """(w, l) in um of the termination pair of one cell's netlist; both devices must be rppd of one size."""
    sizes = {}
    for raw in text.splitlines():
        words = raw.split(";")[0].split()
        if not words or words[0].lower() not in DEVICES:
            continue
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        models = [word.lower() for word in words[1:] if "=" not in word]
        if models[-1:] != ["rppd"] or "w" not in params or "l" not in params:
            raise TerminationError(f"{cell}: {words[0]} is no rppd with w and l")
        sizes[words[0].lower()] = (micron(params["w"]), micron(params["l"]))
    missing = [name for name in DEVICES if name not in sizes]
    if missing:
        raise TerminationError(f"{cell}: no {' or '.join(missing)}")
    if len(set(sizes.values())) != 1:
        raise TerminationError(f"{cell}: xrtp and xrtn differ ({sizes['xrtp']} against {sizes['xrtn']} um)")
    return sizes["xrtp"]


def kit_rules(path=TECH):
    """Layout grid and minimum rppd length of the kit's PCells, in um."""
    try:
        params = json.loads(Path(path).read_text())["techParams"]
        return float(params["grid"]), micron(params["rppd_minL"])
    except (OSError, ValueError, KeyError) as error:
        raise TerminationError(f"cannot read the grid and rppd_minL from {path}: {error}") from error


def judged_corners(path=CORNERS):
    """Resistor library and temperature of the corners that the terminations are judged at."""
    corners = {entry["name"]: entry for entry in tomllib.loads(Path(path).read_text()).get("corner", [])}
    missing = [name for name in JUDGED if name not in corners]
    if missing:
        raise TerminationError(f"{path} has no corner {', '.join(missing)}")
    return {name: (LIBRARY[corners[name].get("res")], float(corners[name]["temp"])) for name in JUDGED}


def deck(library, temperature, width, lengths):
    """One rppd of each length, each across its own small DC source."""
    devices, results = [], []
    for index, length in enumerate(lengths):
        devices.append(f"v{index} n{index} 0 dc {PROBE}\nxr{index} n{index} 0 0 rppd w={width:g}u l={length:g}u")
        results.append(f"let r{index} = -{PROBE}/v{index}#branch\necho \"r{index} = $&r{index}\"")
    return f"""* rppd resistance
.lib {sweep.MODELS / 'cornerRES.lib'} {library}
.temp {temperature:g}
{chr(10).join(devices)}

.control
set num_threads=1
set numdgt=10
op
{chr(10).join(results)}
echo "RESISTANCES DONE"
.endc
.end
"""


def resistances(text, count):
    """r0 ... r(count-1) from the printed lines of the deck, in ohm."""
    if "RESISTANCES DONE" not in text:
        raise TerminationError("ngspice stopped before it printed the resistances")
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*r(\d+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[int(match[1])] = float(match[2])
            except ValueError:
                raise TerminationError(f"'{line.strip()}' holds no number") from None
    values = [found.get(index) for index in range(count)]
    if None in values or not all(0 < value < 1e6 for value in values):
        raise TerminationError(f"resistances read as {values}")
    return values


def length_for(lengths, values, target, grid):
    """Length on the grid whose resistance, on the line through two measured points, lies nearest the target."""
    (l0, l1), (r0, r1) = lengths, values
    slope = (r1 - r0) / (l1 - l0)
    if slope <= 0:
        raise TerminationError(f"resistance falls with length ({r0:g} to {r1:g} ohm)")
    exact = l0 + (target - r0) / slope
    return exact, round(round(exact / grid) * grid, 6)


def main():
    parser = argparse.ArgumentParser(description="Measure the 50 ohm rppd terminations in ngspice.")
    parser.add_argument("workdir", nargs="?", default=str(ROOT / "build" / "sizing"),
                        help="scratch folder for the decks")
    arguments = parser.parse_args()
    workdir = Path(arguments.workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    try:
        # read the size of every termination as drawn
        sizes = {cell: terminations((ROOT / "circuits" / f"{cell}.sp").read_text(), cell) for cell in CELLS}
        if len(set(sizes.values())) != 1:
            raise TerminationError(f"the terminations differ between cells: {sizes}")
        width, length = sizes[CELLS[0]]
        grid, minimum = kit_rules()
        corners = judged_corners()
        print(f"termination: rppd w = {width:g} um, l = {length:g} um in {', '.join(CELLS)}")
        print(f"termination: kit grid {grid * 1e3:g} nm, rppd minimum length {minimum:g} um")

        # measure the drawn length and one longer at each corner
        spiceinit = sweep.KIT / ".spiceinit"
        if not spiceinit.is_file():
            raise TerminationError(f"{spiceinit} is missing")
        shutil.copy(spiceinit, workdir / ".spiceinit")
        lengths = (length, length + SPAN)
        measured = {}
        for name, (library, temperature) in corners.items():
            text = sweep.run_ngspice(workdir, f"termination_{name}.sp", deck(library, temperature, width, lengths),
                                     [], "RESISTANCES DONE")
            measured[name] = resistances(text, len(lengths))
            print(f"  {name:5} {library} at {temperature:g} C: {measured[name][0]:.2f} ohm")
        exact, best = length_for(lengths, measured["tt"], TARGET, grid)
        print(f"termination: {TARGET:g} ohm at tt needs l = {exact:.4f} um, {best:g} um on the grid")
    except (TerminationError, sweep.SweepError, OSError) as error:
        print(f"termination: FAILED: {error}", file=sys.stderr)
        return 1

    # check that the drawn length is the grid length nearest 50 ohm
    problems = []
    if abs(length - best) > grid / 2:
        problems.append(f"l = {length:g} um gives {measured['tt'][0]:.2f} ohm at tt, {best:g} um comes nearest {TARGET:g} ohm")
    if length < minimum:
        problems.append(f"l = {length:g} um is under the kit's {minimum:g} um")
    for problem in problems:
        print(f"termination: rule not met: {problem}", file=sys.stderr)
    print("termination: " + ("FAILED" if problems else "pass"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
