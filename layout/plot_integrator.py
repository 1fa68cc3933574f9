"""Picture of the drawn integrator: python3 layout/plot_integrator.py GDS PNG, with KLayout's module."""

import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 520)


if __name__ == "__main__":
    main(*sys.argv[1:3])
