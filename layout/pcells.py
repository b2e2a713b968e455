# Kit PCell variants
# Runs under the Python that carries the klayout module ($PYTHON_EXE) and
# writes one GDS with a flat cell for each variant.

import json
import os
import sys

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(TECH, "python"))
sys.path.insert(0, os.path.join(TECH, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main():
    target, wanted = sys.argv[1], json.loads(sys.argv[2])
    out = pya.Layout()
    out.dbu = 0.001
    names = []

    # draw each variant alone, one PCell at a time
    for name, pcell, params in wanted:
        print(f"pcells: {name} from {pcell} {params}", flush=True)
        device = out.create_cell(pcell, "SG13_dev", params)
        if device is None:
            sys.exit(f"pcells: the kit has no PCell {pcell}")
        cell = out.create_cell(name)
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        cell.flatten(True)
        names.append(name)

    # keep only the flat variants
    keep = {out.cell(name).cell_index() for name in names}
    for index in list(out.each_top_cell()):
        if index not in keep:
            out.delete_cell(index)
    out.write(target)


if __name__ == "__main__":
    main()
