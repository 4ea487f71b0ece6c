#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

import bands
from blocks import vco
from common import Corner

SWEEP_POINTS = 21


def sweep(corner_name, table):
    """Forced runs of every band over the whole reach of vctrl, written as a band table."""
    corner = Corner(corner_name, bench="tuning")
    levels = np.round(np.linspace(vco.RAIL_MARGIN, corner.vdd - vco.RAIL_MARGIN, SWEEP_POINTS), 3)
    points = [(code, float(control), True) for code in vco.BANDS for control in levels]
    outcomes = vco.run_points(corner, points, "tuning")
    frequencies = {code: [2 * outcomes[(code, float(control), True)][0] / 1e6 for control in levels]
                   for code in vco.BANDS}
    bands.write_bands(pathlib.Path(table), levels, frequencies, 3)


def main():
    arguments = sys.argv[1:]
    try:
        if arguments[:1] == ["--sweep"] and len(arguments) == 4:
            _, corner, table, image = arguments
            sweep(corner, table)
            bands.plot(table, image, corner)
        elif len(arguments) in (2, 3):
            bands.plot(*arguments)
        else:
            sys.exit("usage: plot_tuning.py CSV PNG [CORNER] | plot_tuning.py --sweep CORNER CSV PNG")
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
