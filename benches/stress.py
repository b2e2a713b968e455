#!/usr/bin/env python3
"""Stress checks for a bench: every HBT's vce and every LV NMOS's vds over the run."""
import argparse
import re
import sys
import tomllib
from pathlib import Path

KIT = {"npn13g2": ("hbt", 0, 2), "sg13_lv_nmos": ("lvnmos", 0, 2)}
STORES = {"latch": (4, 5), "sampler": (4, 5)}
SKIP = {"rppd", "rsil", "rhigh", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_pmos"}


def read_subcircuits(folder):
    cells = {}
    for path in sorted(Path(folder).glob("*.sp")):
        name = None
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                ports = [w.lower() for w in words[2:] if "=" not in w]
                cells[name] = {"ports": ports, "instances": []}
            elif head.startswith(".ends"):
                name = None
            elif name and head.startswith("x"):
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                cells[name]["instances"].append((head, nodes[:-1], nodes[-1]))
    return cells


def drawn_cells(config):
    """Cells with a layout in the models configuration: their benches simulate the extracted netlist."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    return {entry["name"].lower() for entry in settings.get("cell", []) if entry.get("layout")}


def expand(cells, cell, path, mapping, found, drawn=frozenset(), inside=None):
    """Walk the hierarchy below cell. Inside a drawn cell the names are flat, as in its extracted netlist:
    xdut.xfe.xp1.cn becomes xdut.xfe.xp1_cn."""
    for instance, nodes, model in cells[cell]["instances"]:
        def net(node):
            if node in mapping:
                return mapping[node]
            if inside is None:
                return f"{path}.{node}"
            root, below = inside
            return f"{root}.{below}{node}"
        where = f"{path}.{instance}"
        here = net(instance) if inside is not None else where
        if model in KIT:
            kind, high, low = KIT[model]
            found.append((kind, here, net(nodes[high]), net(nodes[low])))
        elif model in cells:
            if model in STORES:
                high, low = STORES[model]
                found.append(("store", here, net(nodes[high]), net(nodes[low])))
            ports = cells[model]["ports"]
            if len(ports) != len(nodes):
                sys.exit(f"stress: {where} has {len(nodes)} nodes, {model} has {len(ports)} ports")
            below = {p: net(n) for p, n in zip(ports, nodes)}
            if inside is not None:
                level = (inside[0], f"{inside[1]}{instance}_")
            elif model in drawn:
                level = (where, "")
            else:
                level = None

            def inner(node):
                if node in below:
                    return below[node]
                if level is None:
                    return f"{where}.{node}"
                return f"{level[0]}.{level[1]}{node}"
            if model == "bias":
                found.append(("bias", here, [inner(p) for p in ports[:4]], None))
            if model == "clkin":
                found.append(("level0", here, [inner(ports[2]), inner(ports[3])], None))
            if model == "clkbuf":
                found.append(("level1", here, [inner(ports[2]), inner(ports[3])], None))
            if model == "preamp":
                found.append(("preamp", here, [inner(ports[4]), inner(ports[5]), inner("cp"), inner("cn")], None))
            expand(cells, model, where, below, found, drawn, level)
        elif model not in SKIP:
            sys.exit(f"stress: {where} uses unknown subcircuit {model}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--top", required=True)
    parser.add_argument("--instance", required=True)
    parser.add_argument("--nodes", required=True, help="bench nodes on the top cell's ports, in order")
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default=str(Path(__file__).resolve().parent.parent / "signoff" / "malva.toml"),
                        help="models configuration that names the drawn cells")
    args = parser.parse_args()

    # expand the hierarchy
    cells = read_subcircuits(Path(__file__).resolve().parent.parent / "circuits")
    top = args.top.lower()
    if top not in cells:
        sys.exit(f"stress: no subcircuit {top}")
    outer = args.nodes.lower().split()
    if len(outer) != len(cells[top]["ports"]):
        sys.exit(f"stress: {len(outer)} bench nodes for {len(cells[top]['ports'])} ports of {top}")
    found = []
    drawn = drawn_cells(args.config)
    expand(cells, top, args.instance.lower(), dict(zip(cells[top]["ports"], outer)), found, drawn)
    pairs = {kind: sorted({(high, low) for k, _, high, low in found if k == kind}) for kind in ("hbt", "lvnmos")}
    if not pairs["hbt"]:
        sys.exit("stress: no HBT found")

    # write the save lines and the control lines
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    nodes = sorted({n for p in pairs.values() for pair in p for n in pair if n != "0"})
    save = ["* generated by benches/stress.py, do not edit"]
    save += [".save " + " ".join(f"v({n})" for n in nodes[i:i + 8]) for i in range(0, len(nodes), 8)]

    # Start every stored state, the bias lines, the clock lines (ckp low) and the
    # preamplifier cascodes near their levels, because the operating point fails
    # from zero current, from a balanced latch and from cascodes that start
    # saturated on the vcas divider.
    for kind, _, high, low in found:
        if kind == "store":
            save.append(f".nodeset v({high})=2.5 v({low})=2.2")
        elif kind == "bias":
            save.append(".nodeset " + " ".join(f"v({n})={v}" for n, v in zip(high, (1.07, 0.4, 0.96, 2.34))))
        elif kind == "level0":
            save.append(f".nodeset v({high[0]})=2.2 v({high[1]})=2.5")
        elif kind == "level1":
            save.append(f".nodeset v({high[0]})=1.29 v({high[1]})=1.62")
        elif kind == "preamp":
            save.append(".nodeset " + " ".join(f"v({n})={v}" for n, v in zip(high, (2.26, 2.26, 1.45, 1.45))))
    out.with_suffix(".inc").write_text("\n".join(save) + "\n")
    control = ["* generated by benches/stress.py, do not edit", ".control", "let vce_max = 0", "let lv_vds_max = 0"]
    for kind, target in (("hbt", "vce_max"), ("lvnmos", "lv_vds_max")):
        for high, low in pairs[kind]:
            low_term = "" if low == "0" else f"-v({low})"
            control += [f"let d = vecmax(v({high}){low_term})", f"if d > {target}", f"let {target} = d", "end"]
    control.append(".endc")
    out.write_text("\n".join(control) + "\n")
    counts = {k: sum(1 for f in found if f[0] == k) for k in ("hbt", "lvnmos")}
    print(f"stress: {counts['hbt']} HBTs and {counts['lvnmos']} LV NMOS in {top}, "
          f"{len(pairs['hbt']) + len(pairs['lvnmos'])} node pairs, {len(nodes)} nodes saved")


if __name__ == "__main__":
    main()
