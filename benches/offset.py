"""Offset bench: a source in series with the FB-side input gates"""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corenet  # noqa: E402
from model import spice  # noqa: E402

FIGURES = ["offset_err_mv", "offset_vout_v", "code", "code_from_end", "sat", "rdy", "t_rdy_us"]


def progress(text):
    print(f"offset bench: {text}", file=sys.stderr, flush=True)


def main():
    folder, header, cells = spice.run_inputs()
    vos = spice.environment_number("SIGNOFF_VOS", "0")
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vos {vos * 1e3:+.1f} mV")

    # take the core from the netlist, or from the deck's schematic
    text, body = corenet.deck_and_core("offset.sp", cells, progress)

    # rewrite the flat core
    shifted = folder / "offset_cells.spice"
    shifted.write_text(corenet.with_offset(text))
    progress(f"{corenet.FINGERS} FB-side input fingers gated through vos")

    # search with the source in place
    lines = [f".include {header}", f".param vos={vos:.10g}", f".include {shifted}"]
    lines += corenet.without_parameters(body, {"vos"} | corenet.header_parameters(pathlib.Path(header).read_text()))
    corenet.run_deck(folder, "offset", lines, FIGURES)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, OSError) as error:
        print(f"offset bench: {error}", file=sys.stderr)
        sys.exit(1)
