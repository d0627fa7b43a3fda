"""Offset bench: a source in series with the FB-side input gates"""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402

FIGURES = ["offset_err_mv", "offset_vout_v", "code", "code_from_end", "sat", "rdy", "t_rdy_us"]
FINGERS = 8
GATE = "fbg"
SHIFTED = "fbg_offset"


def progress(text):
    print(f"offset bench: {text}", file=sys.stderr, flush=True)


def with_offset(netlist):
    """The netlist with ea_stage1's FB-side input fingers gated from fbg through the source vos."""
    lines, inside, moved, found = [], False, 0, False
    for line in netlist.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] == "ea_stage1":
            inside, found = True, True
        elif inside and head == ".ends":
            lines.append(f"voffset {SHIFTED} {GATE} {{vos}}")
            inside = False
        elif inside and head.startswith("x") and len(words) > 5:
            # drain gate source bulk model: an input finger has fbg on its gate and the tail on its source
            if words[2] == GATE and words[5] == "sky130_fd_pr__pfet_01v8_lvt" and "tail" in (words[1], words[3]):
                words[2] = SHIFTED
                line = " ".join(words)
                moved += 1
        lines.append(line)
    if not found:
        raise spice.SpiceError("no ea_stage1 in the netlist")
    if moved != FINGERS:
        raise spice.SpiceError(f"found {moved} FB-side input fingers in ea_stage1, expected {FINGERS}")
    return "\n".join(lines) + "\n"


def inlined(lines):
    """The deck's own includes from the project, read in, with $ROOT made absolute as in the decks."""
    kept = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        path = pathlib.Path(match.group(1)) if match else None
        if path is not None and ROOT in path.resolve().parents:
            kept += [text.replace("$ROOT", str(ROOT)) for text in path.read_text().splitlines()]
        else:
            kept.append(line)
    return kept


def main():
    folder, header, cells = spice.run_inputs()
    vos = spice.environment_number("SIGNOFF_VOS", "0")
    progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vos {vos * 1e3:+.1f} mV")

    # rewrite the first stage
    shifted = folder / "offset_cells.spice"
    shifted.write_text(with_offset(pathlib.Path(cells).read_text()))

    # search with the source in place
    body = inlined(spice.deck_body(ROOT / "benches" / "offset.sp", ROOT))
    lines = [f".include {header}", f".param vos={vos:.10g}", f".include {shifted}"]
    lines += [line for line in body if not re.match(r"\s*\.param\s+vos\s*=", line, re.IGNORECASE)]
    log = spice.run(folder, "offset", lines)
    if "unable to open" in log.lower():
        raise spice.SpiceError("a file of the deck could not be opened, see offset.log")
    for name, value in spice.figures(log, FIGURES).items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except spice.SpiceError as error:
        print(f"offset bench: {error}", file=sys.stderr)
        sys.exit(1)
