#!/usr/bin/env python3
"""Sampler and latch regeneration."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from malva_measure import read_wrdata  # noqa: E402
from malva_measure.regeneration import decision_level, decision_time, hold_edge, regeneration  # noqa: E402

PERIOD = 200e-12
EDGE = 50e-12               # first rising edge at the clock pins, on which the sampler and xm hold
HELD = 300e-12              # first high phase of the clock in the model bench's deck
SIGN_AT = EDGE + 240e-12    # instants between which a search run takes each output's growth
SIGN_FROM = EDGE + 70e-12
STOP = EDGE + 250e-12       # end of a record, still in the first high phase
# Balance points are sought within this much of zero either way. The latch
# has one pair a side, and its balance point lay beyond 16 mV in draw 4 at slow.
SPAN_V = {"sampler": 0.016, "latch": 0.05}
START = 6e-9                # transient from rest ahead of every run
STEPS = 18
RESOLVED_V = 1e-6           # widest bracket around a balance point that the search may leave
# A decision must come after the cell's clock edge has settled. The sampler
# regenerates with about 6 ps at tt and 13 ps at slow, so the larger overdrives
# decide inside the edge at tt and are left out of the fit there, and the
# smaller ones keep three or more a side at every corner.
OVERDRIVES_V = {"sampler": (0.01e-3, 0.025e-3, 0.06e-3, 0.15e-3, 0.4e-3, 1e-3),
                "latch": (0.01e-3, 0.025e-3, 0.06e-3, 0.15e-3, 0.4e-3, 1e-3)}
FRACTION = 0.25             # share of the largest overdrive's swing that counts as decided
LEAST_SWING_V = 0.1         # a cell that swings less than this at its largest overdrive has not regenerated
SAMPLER_LEVEL = "{vdd-0.24}"    # preamplifier output level
LATCH_LEVEL = "{vdd-0.15}"      # slave output level at balance
SAMPLER_SOURCE_OHM = 133
LATCH_SOURCE_OHM = 375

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

* latch under test, a slave clocked the other way round so that it tracks
* from the operating point and holds with the sampler, fed from a slave's
* level and load resistance and loaded as a slave
vmc mc 0 {latch_level}
vlp lpx mc dc 0
vln mc lnx dc 0
rlp lpx lp {latch_ohm}
rln lnx ln {latch_ohm}
xm lp ln c3n c3p mp mn vbn vcc 0 latch
cwmp mp 0 50f
cwmn mn 0 50f
xmt mp mn c3p c3n mtp mtn vbn vcc 0 latch

* the rest of each branch, as the clock input of nx cells
vlc lc 0 {{vdd-0.12}}
xk1 c1n c1p sc vbn vcc 0 clockload nx=7
xk2 c2n c2p sc vbn vcc 0 clockload nx=7
xk3a c3p c3n lc vbn vcc 0 clockload nx=10
xk3b c3p c3n lc vbn vcc 0 clockload nx=2
xk4a c4n c4p lc vbn vcc 0 clockload nx=10
xk4b c4n c4p lc vbn vcc 0 clockload nx=5
xk4c c4p c4n lc vbn vcc 0 clockload nx=9
xk5a c5p c5n lc vbn vcc 0 clockload nx=1
xk5b c5n c5p lc vbn vcc 0 clockload nx=1

* Held latches start balanced from rest and stall the operating point, so
* each held output gets a side.
.nodeset v(ibias)=1.07 v(vbn)=0.4 v(vbnh)=0.97 v(vcas)=2.34 v(cp)={{vdd-0.3}} v(cn)={{vdd}}
.nodeset v(c1p)={{vdd-1.2}} v(c1n)={{vdd-0.85}} v(c2p)={{vdd-1.2}} v(c2n)={{vdd-0.85}} v(c3p)={{vdd-1.2}} v(c3n)={{vdd-0.85}}
.nodeset v(c4p)={{vdd-1.2}} v(c4n)={{vdd-0.85}} v(c5p)={{vdd-1.2}} v(c5n)={{vdd-0.85}} v(qp)={{vdd-0.14}} v(qn)={{vdd-0.14}}
.nodeset v(tp)={{vdd}} v(tn)={{vdd-0.3}} v(mtp)={{vdd}} v(mtn)={{vdd-0.3}} v(wp)={{vdd}} v(wn)={{vdd-0.3}}
"""

VECTORS = ("sampler", "slave", "tree", "latch", "sclock", "lclock", "tclock")
WRITTEN = "v(qp)-v(qn) v(tp)-v(tn) v(up)-v(un) v(mp)-v(mn) v(c1p)-v(c1n) v(c3p)-v(c3n) v(c4p)-v(c4n)"
SAVED = "v(qp) v(qn) v(tp) v(tn) v(up) v(un) v(mp) v(mn) v(c1p) v(c1n) v(c3p) v(c3n) v(c4p) v(c4n)"
CELLS = {"sampler": ("s", "q", "vsp", "vsn"), "latch": ("l", "m", "vlp", "vln")}


def circuit(width):
    return CIRCUIT.format(edge=f"{EDGE:.6g}", width=f"{width:.6g}", period=f"{max(PERIOD, width + PERIOD / 2):.6g}",
                          sampler_level=SAMPLER_LEVEL, latch_level=LATCH_LEVEL,
                          sampler_ohm=SAMPLER_SOURCE_OHM, latch_ohm=LATCH_SOURCE_OHM)


def _apply(name, value):
    _, _, plus, minus = CELLS[name]
    return [f"let half = {value} / 2", f"alter {plus} dc = half", f"alter {minus} dc = half"]


def _search_step(name, sign_at):
    """One bisection step on the sign of the output's growth from SIGN_FROM to SIGN_AT.

    The growth, not the output, because a cell with offsets balances at a
    differential output of several mV. By SIGN_AT a cell has regenerated for
    more than 150 ps, so every input further than about a microvolt from its
    balance point has decided. False position on the growth of a shorter
    window failed to converge at tt, where the sampler regenerates with about
    6 ps and saturates inside the window for inputs 30 uV from balance.
    """
    v, probe, _, _ = CELLS[name]
    return [f"meas tran {v}_p find v({probe}p) at={sign_at:.6g}",
            f"meas tran {v}_n find v({probe}n) at={sign_at:.6g}",
            f"meas tran {v}_p0 find v({probe}p) at={SIGN_FROM:.6g}",
            f"meas tran {v}_n0 find v({probe}n) at={SIGN_FROM:.6g}",
            f"let {v}_f = {v}_p - {v}_n - {v}_p0 + {v}_n0",
            f'echo "{name}_step $&{v}_mid $&{v}_f"',
            f"if {v}_f > 0",
            f"  let {v}_high = {v}_mid",
            "else",
            f"  let {v}_low = {v}_mid",
            "end",
            f"let {v}_mid = ({v}_low + {v}_high) / 2"]


def control(steps, overdrives, search, record, span, sign_at=SIGN_AT):
    """Search both balance points, each on its own cell's output, then record each overdrive a side."""
    lines = []
    for name in CELLS:
        v = CELLS[name][0]
        lines += [f"let {v}_low = {-span[name]}", f"let {v}_high = {span[name]}", f"let {v}_mid = 0"]
    lines += [f"repeat {steps}", *_apply("sampler", "s_mid"), *_apply("latch", "l_mid"), search,
              *_search_step("sampler", sign_at), *_search_step("latch", sign_at), "destroy all", "end",
              'echo "sampler_balance_v = $&s_mid"', 'echo "latch_balance_v = $&l_mid"',
              "let s_width = s_high - s_low", "let l_width = l_high - l_low",
              'echo "sampler_bracket_v = $&s_width"', 'echo "latch_bracket_v = $&l_width"']

    # records at each overdrive on both sides
    for index, (sampler, latch) in enumerate(zip(overdrives["sampler"], overdrives["latch"])):
        for side, sign in (("above", 1), ("below", -1)):
            lines += [f"let s_in = s_mid + {sign * sampler:.6g}", f"let l_in = l_mid + {sign * latch:.6g}",
                      *_apply("sampler", "s_in"), *_apply("latch", "l_in"), record,
                      f"wrdata {side}{index}.txt {WRITTEN}", "destroy all"]
    return "\n".join(lines)


def deck(header, netlist, steps=STEPS, overdrives=OVERDRIVES_V, stop=STOP, width=HELD, step=1e-12,
         span=SPAN_V, options=None, start=f"optran 0 0 0 20p {START:.6g} 0", title="MALVA sampler and latch regeneration",
         sign_at=SIGN_AT):
    """The regeneration deck of one draw."""
    search = f"tran {step:.6g} {sign_at + 2e-12:.6g} 0 {step:.6g}"
    record = f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"
    solver = f".include {ROOT / 'benches' / 'solver.inc'}"
    if options:
        solver += f"\n.options {options}"
    return f"""{title}
.include {header}
.include {netlist}
vcc vcc 0 {{vdd}}

{circuit(width)}
{solver}
.save {SAVED}

.control
set num_threads=1
{start}
{control(steps, overdrives, search, record, span, sign_at)}
.endc
.end
"""


def balances(log, span=SPAN_V):
    """Balance points of the sampler and the latch that the deck's search printed."""
    found = {}
    for name in CELLS:
        values = re.findall(rf"(?m)^{name}_balance_v = (\S+)\s*$", log)
        if len(values) != 1:
            raise ValueError(f"the regeneration deck did not print {name}_balance_v once")
        found[name] = float(values[0])
        if not abs(found[name]) < span[name]:
            raise ValueError(f"the {name} balance point lies outside the span searched, {span[name] * 1e3:g} mV")
        brackets = re.findall(rf"(?m)^{name}_bracket_v = (\S+)\s*$", log)
        if len(brackets) != 1 or not 0 < float(brackets[0]) < RESOLVED_V:
            raise ValueError(f"the {name} balance search did not narrow to {RESOLVED_V * 1e6:g} uV")
    return found["sampler"], found["latch"]


def read_records(folder, count):
    """{side: [(time, values) of each overdrive]} of the records in folder."""
    return {side: [read_wrdata(Path(folder) / f"{side}{index}.txt", VECTORS) for index in range(count)]
            for side in ("above", "below")}


def early(time, wave, settled, level, sign):
    """Whether the output has already passed the decision level when its clock edge settles."""
    return bool(sign * np.interp(settled, time, wave) >= level)


def figures(folder, overdrives=OVERDRIVES_V, cells=("sampler", "latch")):
    """Regeneration of each cell on both sides of its balance point, its swing and the decision times.

    Both cells hold on the first rising edge and stay held to the end of the
    record, and the decision level is a fixed share of the largest
    overdrive's swing on that side.
    """
    records = read_records(folder, len(overdrives["sampler"]))
    clocks = {"sampler": "sclock", "latch": "lclock"}
    found, swings, times = {}, {}, {}
    for cell in cells:
        times[cell], ends = {}, []
        for side, sign in (("above", 1), ("below", -1)):
            time, values = records[side][int(np.argmax(overdrives[cell]))]
            level = decision_level(time, values[cell], EDGE, time[-1], sign, FRACTION)
            if level < FRACTION * LEAST_SWING_V:
                raise ValueError(f"the {cell} swings only {level / FRACTION:.3g} V at its largest overdrive {side} "
                                 "its balance point")
            ends.append(sign * values[cell][-1])
            times[cell][side] = {}
            for overdrive, (time, values) in zip(overdrives[cell], records[side]):
                edge, settled = hold_edge(time, values[clocks[cell]], True, EDGE, EDGE + PERIOD / 2)
                if early(time, values[cell], settled, level, sign):
                    continue
                times[cell][side][overdrive] = decision_time(time, values[cell], edge, settled, time[-1], level, sign)
        found[cell] = regeneration(times[cell]["above"], times[cell]["below"])
        swings[cell] = float(np.mean(ends))
    return found, swings, times


def run_deck(folder, text, name="regeneration"):
    """Run a deck in folder and return its log, or raise with its first error."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(text)
    log_path = folder / f"{name}.log"
    print(f"regeneration: running {deck_path.name}", flush=True)
    with open(log_path, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    log = log_path.read_text(errors="replace")
    trouble = [line for line in log.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)
               or re.search(r"simulation\(s\) aborted|Timestep too small|failed!", line)]
    if done.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit code {done.returncode}"
        raise ValueError(f"{deck_path.name} failed: {reason}; see {log_path}")
    return log


def run(folder, header, netlist):
    """Run the deck in folder and return (regenerations, swings, balance points) of the sampler and the latch."""
    log = run_deck(folder, deck(header, netlist))
    balance = balances(log)
    found, swings, times = figures(folder)
    for cell, sides in times.items():
        for side, decided in sides.items():
            listed = ", ".join(f"{overdrive * 1e3:g} mV {delay * 1e12:.2f} ps" for overdrive, delay in decided.items())
            print(f"regeneration: {cell} {side}: {listed}", flush=True)
    return found, swings, balance
