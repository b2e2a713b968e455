#!/usr/bin/env python3
"""Sampler and latch regeneration."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 200e-12
EDGE = 0.05e-9              # rising edge at the clock pins, the sampler's hold edge
FALL = EDGE + PERIOD / 2    # the slave's hold edge
STOP = EDGE + PERIOD + 30e-12    # past the latch's decision
SPAN_V = 0.016              # the balance point is sought within this much of zero, either way
START = 6e-9                # transient from rest ahead of every run
STEPS = 9                   # bisection steps of the model bench
OVERDRIVES_V = (3e-3, 6e-3, 12e-3)
FRACTION = 0.5              # share of the settled swing that counts as decided
SAMPLER_LEVEL = "{vdd-0.24}"    # preamplifier output level
LATCH_LEVEL = "{vdd-0.12}"      # sampler output level at balance
SAMPLER_SOURCE_OHM = 133
LATCH_SOURCE_OHM = 300

# Samplers 1 to 8 take branch 1 and samplers 9 to 15 branch 2, the fifteen
# slaves take branch 3, the 26 latches of the Gray tree branch 4 (16 of them
# latched in N) and the divider branch 5.
CIRCUIT = """* clock input of nx cells: their clock pairs and tails
* Copies given m on an instance line changed every instance of the cell in
* this kit's netlists, so the load is scaled by the emitter count instead.
* The collectors sit on the input level of the cells, because emitters fed by
* a follower that the clock has turned off float and stall the operating point.
.subckt clockload ckp ckn level vbn vcc vss nx=1
xqcp level ckp tail vss npn13G2 Nx={{nx}}
xqcn level ckn tail vss npn13G2 Nx={{nx}}
xmt tail vbn vss vss sg13_lv_nmos w=20u l=1.25u ng=2 m={{8*nx}} as=10.8e-12 ad=6.0e-12 ps=42.8e-6 pd=21.2e-6
.ends clockload

* bias current
ibs vcc ibx 100u
rbs ibx ibias 50
xbias ibias vbn vbnh vcas vcc 0 bias

* clock, 1 Vpp differential EMF through 50 ohm, 20 ps edges
vckp ckpx 0 pulse({{vdd-0.5}} {{vdd}} {edge} 20p 20p {width} {period})
rckp ckpx ckp 50
vckn cknx 0 pulse({{vdd}} {{vdd-0.5}} {edge} 20p 20p {width} {period})
rckn cknx ckn 50
xin ckp ckn cp cn vbnh vcc 0 clkin
cwcp cp 0 40f
cwcn cn 0 40f
xb1 cp cn c1p c1n vbnh vcc 0 clkbuf
xb2 cp cn c2p c2n vbnh vcc 0 clkbuf
xb3 cp cn c3p c3n vbnh vcc 0 clkbuf
xb4 cp cn c4p c4n vbnh vcc 0 clkbuf
xb5 cp cn c5p c5n vbnh vcc 0 clkbuf

* clock wire estimates
cw1p c1p 0 60f
cw1n c1n 0 60f
cw2p c2p 0 60f
cw2n c2n 0 60f
cw3p c3p 0 60f
cw3n c3n 0 60f
cw4p c4p 0 150f
cw4n c4n 0 150f
cw5p c5p 0 20f
cw5n c5n 0 20f

* sampler under test, fed from the preamplifier's level and output resistance
vsc sc 0 {sampler_level}
vsp dpx sc dc 0
vsn sc dnx dc 0
rsp dpx dp {sampler_ohm}
rsn dnx dn {sampler_ohm}
xs dp dn c1n c1p qp qn vbn vcc 0 sampler

* its slave, and the first tree latch, which takes the thermometer bit
xl qp qn c3p c3n tp tn vbn vcc 0 latch
cwtp tp 0 50f
cwtn tn 0 50f
xt tp tn c4n c4p up un vbn vcc 0 latch
cwup up 0 4f
cwun un 0 4f
xu up un c4p c4n wp wn vbn vcc 0 latch

* latch under test in a slave's place, fed from the sampler's level and load
vlc lc 0 {latch_level}
vlp lpx lc dc 0
vln lc lnx dc 0
rlp lpx lp {latch_ohm}
rln lnx ln {latch_ohm}
xm lp ln c3p c3n mp mn vbn vcc 0 latch
cwmp mp 0 50f
cwmn mn 0 50f
xmt mp mn c4n c4p mtp mtn vbn vcc 0 latch

* the rest of each branch, as the clock input of nx cells
xk1 c1n c1p sc vbn vcc 0 clockload nx=7
xk2 c2n c2p sc vbn vcc 0 clockload nx=7
xk3a c3p c3n lc vbn vcc 0 clockload nx=10
xk3b c3p c3n lc vbn vcc 0 clockload nx=3
xk4a c4n c4p lc vbn vcc 0 clockload nx=10
xk4b c4n c4p lc vbn vcc 0 clockload nx=4
xk4c c4p c4n lc vbn vcc 0 clockload nx=9
xk5a c5p c5n lc vbn vcc 0 clockload nx=1
xk5b c5n c5p lc vbn vcc 0 clockload nx=1

* Held latches start balanced from rest and stall the operating point, so
* each held output gets a side.
.nodeset v(ibias)=1.07 v(vbn)=0.4 v(vbnh)=0.97 v(vcas)=2.34 v(cp)={{vdd-0.3}} v(cn)={{vdd}}
.nodeset v(c1p)={{vdd-1.2}} v(c1n)={{vdd-0.85}} v(c2p)={{vdd-1.2}} v(c2n)={{vdd-0.85}} v(c3p)={{vdd-1.2}} v(c3n)={{vdd-0.85}}
.nodeset v(c4p)={{vdd-1.2}} v(c4n)={{vdd-0.85}} v(c5p)={{vdd-1.2}} v(c5n)={{vdd-0.85}} v(qp)={{vdd-0.14}} v(qn)={{vdd-0.14}}
.nodeset v(tp)={{vdd}} v(tn)={{vdd-0.3}} v(mp)={{vdd}} v(mn)={{vdd-0.3}} v(wp)={{vdd}} v(wn)={{vdd-0.3}}
"""

VECTORS = ("time", "sampler", "slave", "tree", "latch", "sclock", "lclock", "tclock")
WRITTEN = "v(qp)-v(qn) v(tp)-v(tn) v(up)-v(un) v(mp)-v(mn) v(c1p)-v(c1n) v(c3p)-v(c3n) v(c4n)-v(c4p)"


def circuit():
    return CIRCUIT.format(edge=f"{EDGE:.6g}", width=f"{PERIOD / 2 - 20e-12:.6g}", period=f"{PERIOD:.6g}",
                          sampler_level=SAMPLER_LEVEL, latch_level=LATCH_LEVEL,
                          sampler_ohm=SAMPLER_SOURCE_OHM, latch_ohm=LATCH_SOURCE_OHM)


def _set_inputs(sampler, latch):
    """alter lines that put the given differential inputs on both cells under test."""
    return (f"let half = {sampler} / 2\nalter vsp dc = half\nalter vsn dc = half\n"
            f"let half = {latch} / 2\nalter vlp dc = half\nalter vln dc = half")


def _decide(name, probe, at):
    """Narrow one bisection interval on the sign of a cell's output at an instant."""
    return f"""meas tran {name}_p find v({probe}p) at={at:.6g}
meas tran {name}_n find v({probe}n) at={at:.6g}
if {name}_p > {name}_n
  let {name}_high = {name}_mid
else
  let {name}_low = {name}_mid
end"""


def control(steps, overdrives, start, tran, span):
    """Bisection of both balance points on their decisions, then one record a side and overdrive.

    Every run starts from rest by a transient, because Newton iteration and
    gmin stepping failed on the held latches in some runs of one deck.
    """
    sampler_at = FALL + 10e-12
    latch_at = EDGE + PERIOD + 10e-12
    step = "\n".join(["let s_mid = (s_low + s_high) / 2", "let l_mid = (l_low + l_high) / 2",
                      _set_inputs("s_mid", "l_mid")])
    decide = "\n".join([_decide("s", "q", sampler_at), _decide("l", "m", latch_at), "destroy all"])
    lines = [f"let s_low = {-span}", f"let s_high = {span}", f"let l_low = {-span}", f"let l_high = {span}",
             step, start, decide, f"repeat {steps - 1}", step, tran, decide, "end",
             "let s_balance = (s_low + s_high) / 2", "let l_balance = (l_low + l_high) / 2",
             'echo "sampler_balance_v = $&s_balance"', 'echo "latch_balance_v = $&l_balance"']

    # records at each overdrive on both sides
    for index, overdrive in enumerate(overdrives):
        for side, sign in (("above", 1), ("below", -1)):
            lines += [f"let s_in = s_balance + {sign * overdrive:.6g}", f"let l_in = l_balance + {sign * overdrive:.6g}",
                      _set_inputs("s_in", "l_in"), tran, f"wrdata {side}{index}.txt {WRITTEN}", "destroy all"]
    return "\n".join(lines)


def deck(header, netlist, steps=STEPS, overdrives=OVERDRIVES_V, stop=STOP, step=1e-12, span=SPAN_V,
         options=None):
    """The regeneration deck of one draw."""
    tran = f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"
    solver = f".include {ROOT / 'benches' / 'solver.inc'}"
    if options:
        solver += f"\n.options {options}"
    return f"""MALVA sampler and latch regeneration
.include {header}
.include {netlist}
vcc vcc 0 {{vdd}}

{circuit()}
{solver}
.save v(qp) v(qn) v(tp) v(tn) v(up) v(un) v(mp) v(mn) v(c1p) v(c1n) v(c3p) v(c3n) v(c4p) v(c4n)

.control
set num_threads=1
optran 0 0 0 20p {START:.6g} 0
{control(steps, overdrives, tran, tran, span)}
.endc
.end
"""


def balances(log):
    """Balance points of the sampler and the latch that the deck's bisection printed."""
    found = {}
    for name in ("sampler_balance_v", "latch_balance_v"):
        values = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(values) != 1:
            raise ValueError(f"the regeneration deck did not print {name} once")
        found[name] = float(values[0])
        if abs(found[name]) > SPAN_V * (1 - 2.0 ** (1 - STEPS)):
            raise ValueError(f"{name} lies at the end of the span searched, {SPAN_V * 1e3:g} mV")
    return found["sampler_balance_v"], found["latch_balance_v"]


def figures(folder, overdrives=OVERDRIVES_V):
    """Regeneration of the sampler and of the latch, each side of its balance point, and their swings."""
    sys.path.insert(0, str(ROOT))
    from malva_measure import read_wrdata
    from malva_measure.regeneration import decision_time, hold_edge, regeneration

    # The sampler holds on the rising edge, the latch half a period later.
    cells = {"sampler": ("sclock", True, EDGE, FALL), "latch": ("lclock", False, FALL, EDGE + PERIOD)}
    times = {cell: {"above": {}, "below": {}} for cell in cells}
    swings = {cell: [] for cell in cells}
    for index, overdrive in enumerate(overdrives):
        for side, sign in (("above", 1), ("below", -1)):
            time, values = read_wrdata(Path(folder) / f"{side}{index}.txt", VECTORS[1:])
            for cell, (clock, rising, start, end) in cells.items():
                edge, settled = hold_edge(time, values[clock], rising, start, end + 10e-12)
                decided, swing, decision = decision_time(time, values[cell], edge, settled,
                                                         edge + PERIOD / 2 - 15e-12, FRACTION)
                if decision != sign:
                    raise ValueError(f"the {cell} decides {decision:+d} at {sign * overdrive * 1e3:+g} mV "
                                     "from its balance point")
                times[cell][side][overdrive] = decided
                swings[cell].append(swing)
    return ({cell: regeneration(times[cell]["above"], times[cell]["below"]) for cell in cells},
            {cell: float(np.median(swings[cell])) for cell in cells}, times)


def run(folder, header, netlist):
    """Run the deck in folder and return (regenerations, swings, decision times, balances)."""
    folder = Path(folder)
    deck_path = folder / "regeneration.sp"
    deck_path.write_text(deck(header, netlist))
    log_path = folder / "regeneration.log"
    print("model: running regeneration.sp", flush=True)
    with open(log_path, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    trouble = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)
               or re.search(r"simulation\(s\) aborted|Timestep too small|failed!", line)]
    if done.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        raise ValueError(f"regeneration.sp failed: {reason}; see {log_path}")
    found, swings, times = figures(folder)
    return found, swings, times, balances(log)
