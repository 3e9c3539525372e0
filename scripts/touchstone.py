#!/usr/bin/env python3
# ==============================================================================
# touchstone.py -- Touchstone files of every code from a sparam run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pga import MeasurementError
from pga.post import CODES, Z0, two_port
from pga.runs import array_netlist, bench_figures, corner_of, decoder_supply_at, load_corners
from pga.touchstone import read_touchstone, write_touchstone

NAME     = "jewelstep_pga_code{code:02d}.s2p"
NETLISTS = {
    "extracted core": "pga_core, the drawn transconductor array extracted, other blocks schematic",
    "schematic":      "pga_core, every block schematic",
}


def write_codes(folder, output, corner):
    supply = decoder_supply_at(corner, load_corners())
    figures = bench_figures("sparam", folder, supply)
    netlist = array_netlist(folder)
    output.mkdir(parents=True, exist_ok=True)

    for code in CODES:
        freq, s = two_port(folder, code)
        path = output / NAME.format(code=code)
        comments = (
            f"jewelstep_pga, gain code {code}, corner {corner}, sparam bench",
            NETLISTS[netlist],
            "Both ports are differential. The PA's 200 fF across the outputs is inside port 2.",
            f"Gain at 2 GHz {figures[f'gain_code{code:02d}_db']:.4f} dB",
        )
        write_touchstone(path, freq, s, Z0, comments)

        # read back, so that a file the writer garbled never reaches a user
        freq_back, s_back, z0_back = read_touchstone(path)
        if z0_back != Z0 or not np.allclose(freq_back, freq, rtol=1e-8) \
                or not np.allclose(s_back, s, rtol=1e-6, atol=1e-9):
            raise MeasurementError(f"{path}: does not read back as written")
    return len(CODES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Touchstone files of every code")
    parser.add_argument("folder", type=Path, help="sparam run folder, such as RUN/spec/sparam/tt")
    parser.add_argument("output", type=Path, help="folder for the .s2p files")
    parser.add_argument("--corner", help="corner of the run (default: the folder's name)")
    args = parser.parse_args(argv)

    corner = args.corner or corner_of(args.folder.name)
    try:
        if not args.folder.is_dir():
            raise MeasurementError(f"{args.folder}: run folder is missing")
        count = write_codes(args.folder, args.output, corner)
    except MeasurementError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: {count} files at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
