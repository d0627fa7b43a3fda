"""Stability bench on the whole core"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corenet  # noqa: E402
import loopgain  # noqa: E402
from model import spice  # noqa: E402

FIGURES = ["ccsw_r", "ccsw_kohm"]


def progress(text):
    print(f"stab bench: {text}", file=sys.stderr, flush=True)


def main():
    folder, header, cells = spice.run_inputs()
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, iload {os.environ.get('SIGNOFF_ILOAD', 'as in the deck')}")

    # take the core from the netlist, or from the deck's schematic
    text, body = corenet.deck_and_core("stab.sp", cells, progress)

    # open the flat core at both probes
    split = folder / "stab_cells.spice"
    split.write_text(corenet.split_core(text))
    progress(f"{corenet.FINGERS} input fingers and {corenet.SWITCHES} series switches moved")

    # both loops, voltage and current injections
    lines = [f".include {header}", f".include {split}"]
    lines += corenet.without_parameters(body, corenet.header_parameters(pathlib.Path(header).read_text()))
    corenet.run_deck(folder, "stab", lines, FIGURES)

    # margins from the sweeps
    loopgain.main(folder)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"stab bench: {error}", file=sys.stderr)
        sys.exit(1)
