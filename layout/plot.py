# Front end picture
# Runs under the Python that carries the klayout module ($PYTHON_EXE).

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/frontend.gds")
    parser.add_argument("--cell", default="frontend")
    parser.add_argument("--out", default="doc/frontend.png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=500)
    args = parser.parse_args()

    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.select_cell(view.active_cellview().layout().cell(args.cell).cell_index(), 0)
    view.max_hier()

    # hide texts and cell frames, which cover the devices at this scale
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()

    # write the picture
    view.save_image(args.out, args.width, args.height)
    print(f"plot: wrote {args.out}")


if __name__ == "__main__":
    main()
