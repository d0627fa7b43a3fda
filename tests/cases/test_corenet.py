"""Core flattening and the stability bench's split"""
import pathlib
import random
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import corenet  # noqa: E402

from model import spice  # noqa: E402

LEAVES = ["bias_ref", "trim_dac", "supply_ok", "ea_stage1", "ea_stage2", "miller_cap", "pass_fb", "sa_latch"]
HIERARCHY = """* made-up cells
.subckt leaf a b
R1 a n 1k
X1 n b 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ; a kit device
C1 n gnd 1f
.ends
.subckt mid p q
xl1 p m leaf
xl2 m
+ q leaf
Cw1 m 0 2f
.ends
.subckt top in out
xa in out mid
.ends
.subckt leaf a b
R9 a b 1
.ends
"""


def schematic():
    return "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAVES + ["inulo_core"])


def split_subckt(text, name="inulo_core_split"):
    subckts, _ = corenet.parse(text)
    core = subckts[name]
    return core, {card.split()[0]: card.split() for card in core.cards}


def extraction_like():
    """The schematic core flattened, renumbered and shuffled, with a coupling and net pieces, as Magic gives it."""
    core = corenet.flat_core(schematic())
    devices = list(core.cards)
    random.Random(7).shuffle(devices)
    for number, device in enumerate(devices):
        device.name = f"X{number}"
        if device.nodes[:1] == ["xcc_ni"] and device.nodes[2] == "v1" and number % 2:
            device.nodes[0], device.nodes[2] = device.nodes[2], device.nodes[0]
    finger = next(device for device in devices if device.nodes[1] == "xs1_fbg" and "xs1_tail" in device.nodes)
    finger.nodes[1] = "xs1_fbg__1"
    devices.append(corenet.Element("C0", ["xcc_ni", "v1"], ["3.1e-15"]))
    devices.append(corenet.Element("C1", ["v1", "vss"], ["1.4e-15"]))
    body = "\n".join(device.text() for device in devices)
    leaves = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAVES)
    return f"{leaves}* inulo_core, extracted\n.subckt inulo_core {' '.join(core.ports)}\n{body}\n.ends inulo_core\n"


# flattener

def test_flattener_prefixes_inner_nets_and_devices():
    subckts, names = corenet.parse(HIERARCHY)
    flat = corenet.flattened(subckts, names, "top")
    lines = sorted(device.text() for device in flat.cards)
    print("\n".join(lines))
    assert lines == [
        "Cxa_Cw1 xa_m 0 2f",
        "Cxa_Cxl1_C1 xa_xl1_n gnd 1f",
        "Cxa_Cxl2_C1 xa_xl2_n gnd 1f",
        "Rxa_Rxl1_R1 in xa_xl1_n 1k",
        "Rxa_Rxl2_R1 xa_m xa_xl2_n 1k",
        "Xxa_Xxl1_X1 xa_xl1_n xa_m 0 sky130_fd_pr__nfet_01v8 w=1 l=1",
        "Xxa_Xxl2_X1 xa_xl2_n out 0 sky130_fd_pr__nfet_01v8 w=1 l=1",
    ]
    assert flat.ports == ["in", "out"]


def test_flattener_refuses_what_it_cannot_read():
    cases = {
        "parameters of a subcircuit": HIERARCHY.replace("xa in out mid", "xa in out mid k=2"),
        "has 1 terminals": HIERARCHY.replace("xa in out mid", "xa in mid"),
        "does not read: Q1": HIERARCHY.replace("Cw1 m 0 2f", "Q1 m 0 0 npn"),
        "does not read: .param": HIERARCHY.replace("Cw1 m 0 2f", ".param k=1"),
        "holds itself": HIERARCHY.replace("xl2 m", "xl2 m q mid\nxl3 m"),
        "no .ends": HIERARCHY.rsplit(".ends", 1)[0],
    }
    for message, text in cases.items():
        print(f"refused: {message}")
        with pytest.raises(spice.SpiceError, match=message):
            subckts, names = corenet.parse(text)
            corenet.flattened(subckts, names, "top")


def test_schematic_core_flattens_to_leaf_devices():
    core = corenet.flat_core(schematic())
    leaf_devices = sum(len(corenet.parse((ROOT / "cells" / f"{cell}.spice").read_text())[0][cell].cards) for cell in LEAVES)
    print(f"{len(core.cards)} devices in the flat core, {leaf_devices} in the leaves")
    assert len(core.cards) == leaf_devices
    assert all(not device.model or device.model.startswith("sky130_fd_pr__") for device in core.cards)
    nets = {node for device in core.cards for node in device.nodes}
    assert {"xs1_fbg", "xs1_tail", "xcc_ni", "fb", "v1", "vpm", "vg"} <= nets


# split

def test_split_of_the_schematic_core():
    core, devices = split_subckt(corenet.split_core(schematic()))
    print(f"ports added: {core.ports[-4:]}")
    assert core.ports[-4:] == ["xs1_fbg", "fb_gates", "v1", "v1_cc"]
    assert core.ports[:-4] == corenet.parse(schematic())[0]["inulo_core"].ports
    fingers = sorted(name for name, words in devices.items() if words[2] == "fb_gates")
    switches = sorted(name for name, words in devices.items() if "v1_cc" in words)
    print(f"{len(fingers)} fingers, {len(switches)} switches")
    assert fingers == [f"Xxs1_XMIA{half}{finger}" for half in "12" for finger in "abcd"]
    assert switches == sorted(f"Xxcc_XMS{kind}" for kind in ("Na", "Nb", "Nc", "Nd", "Pa", "Pb"))
    assert all(devices[name][3] == "v1_cc" and devices[name][1] == "xcc_ni" for name in switches)
    assert devices["Xxs1_XMFN"][1:4] == ["fb", "calb", "xs1_fbg"]
    assert devices["Xxcc_XMWa"][3] == "v1"


def test_split_keeps_the_original_core():
    text = schematic()
    split = corenet.split_core(text)
    assert split.startswith(text.rstrip("\n"))
    with pytest.raises(spice.SpiceError, match="already has a .subckt"):
        corenet.split_core(split)


def test_split_of_a_flat_extraction():
    core, devices = split_subckt(corenet.split_core(extraction_like()))
    fingers = [name for name, words in devices.items() if words[2] == "fb_gates"]
    switches = [name for name, words in devices.items() if words[0][0] == "X" and "v1_cc" in words]
    print(f"extraction: {len(fingers)} fingers, {len(switches)} switches")
    assert len(fingers) == 8 and len(switches) == 6
    assert devices["C0"][1:3] == ["xcc_ni", "v1_cc"]
    assert devices["C1"][1:3] == ["v1", "vss"]
    assert core.ports[-4:] == ["xs1_fbg", "fb_gates", "v1", "v1_cc"]


def test_wrong_counts_fail():
    text = schematic()
    cases = {
        "found 7 FB-side input fingers": text.replace("XMIA2d foldb fbg tail", "XMIA2d foldb ref tail"),
        "found 9 FB-side input fingers": text.replace("XMIB2d folda ref tail", "XMIB2d folda fbg tail"),
        "found 5 series switches": text.replace("XMSPb ni cal v1 vdd", "XMSPb ni cal vt vdd"),
        "found 7 series switches": text.replace("XMHN ni cal vt vss", "XMHN ni cal v1 vss"),
    }
    for message, wrong in cases.items():
        print(f"refused: {message}")
        with pytest.raises(spice.SpiceError, match=message):
            corenet.split_core(wrong)


def test_taken_net_name_fails():
    text = schematic().replace("cmpa cmpab sa_latch", "cmpa fb_gates sa_latch")
    with pytest.raises(spice.SpiceError, match="already has a net fb_gates"):
        corenet.split_core(text)


# decks

def test_core_from_the_netlist_or_the_deck():
    body = [".include ignored", ".subckt inulo_core a b", "r1 a b 1", ".ends",
            ".subckt ea_stage1 x", ".ends", "xcore a b inulo_core"]
    leaves = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAVES)
    text, rest, source = corenet.compose(leaves, body)
    assert source == "deck's schematic" and text.endswith(".subckt inulo_core a b\nr1 a b 1\n.ends\n")
    assert rest == [".include ignored", "xcore a b inulo_core"]
    text, rest, source = corenet.compose(schematic(), body)
    assert source == "netlist" and text == schematic() and rest == [".include ignored", "xcore a b inulo_core"]
    with pytest.raises(spice.SpiceError, match="neither the netlist nor the deck"):
        corenet.compose(leaves, body[-1:])


def test_header_parameters_replace_the_deck_values():
    names = corenet.header_parameters("* tt iload=50u\n.include x\n.param vdd=1.8\n.param iload = 50u\n")
    assert names == {"vdd", "iload"}
    lines = [".param iload=100u", ".param vinj=0 iinj=0", ".PARAM iload=1u t={2*iload}", "r1 a b {iload}"]
    assert corenet.without_parameters(lines, names) == [".param vinj=0 iinj=0", ".param t={2*iload}", "r1 a b {iload}"]
    with pytest.raises(spice.SpiceError, match="does not read"):
        corenet.without_parameters([".param iload='1u' x"], names)


def test_stability_deck_matches_the_split_core():
    body = corenet.inlined(spice.deck_body(ROOT / "benches" / "stab.sp", ROOT))
    text, rest, source = corenet.compose("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAVES), body)
    core, _ = split_subckt(corenet.split_core(text))
    instance = next(card for card in corenet.cards("\n".join(rest)) if card.lower().startswith("xcore "))
    print(f"xcore: {instance}")
    assert instance.split()[-1] == "inulo_core_split"
    assert instance.split()[1:-1][-4:] == ["fbx", "fby", "v1", "v1c"]
    assert len(instance.split()) - 2 == len(core.ports)


def test_benches_list_the_core_once_a_configuration_does():
    # Sign-off refuses a bench cell that the configuration does not list, so the core joins the benches with it.
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        config = tomllib.loads(path.read_text())
        listed = config.get("library", {}).get("cells", []) + [cell["name"] for cell in config.get("cell", [])]
        for bench in config.get("bench", []):
            if bench["name"] in ("stab", "offset"):
                print(f"{path.name} {bench['name']}: {bench['cell']}")
                assert bench["command"] == f"python3 benches/{bench['name']}.py"
                assert set(LEAVES) <= set(bench["cell"])
                assert ("inulo_core" in bench["cell"]) == ("inulo_core" in listed)


def anonymous(text):
    """The extraction-like core with every inner net renamed, as an extraction under a planted layout fault is."""
    subckts, _ = corenet.parse(text)
    core = corenet.flat_core(text)
    names = {}
    for device in core.cards:
        for index, node in enumerate(device.nodes):
            if node not in core.ports:
                device.nodes[index] = names.setdefault(node.split("__")[0], f"net_{len(names)}")
    kept, _ = corenet.without_subckts(text.splitlines(), {"inulo_core"})
    return "\n".join(kept) + "\n" + corenet.subckt_text(core, "inulo_core, inner nets unnamed"), names


def test_nets_found_by_structure_when_unnamed():
    named = extraction_like()
    unnamed, names = anonymous(named)
    nets = corenet.core_nets(corenet.flat_core(unnamed))
    print(f"found {nets}")
    assert nets == {"gate": names["xs1_fbg"], "tail": names["xs1_tail"], "plate": names["xcc_ni"], "v1": names["v1"]}
    _, by_name = split_subckt(corenet.split_core(named))
    _, by_structure = split_subckt(corenet.split_core(unnamed))
    for port in ("fb_gates", "v1_cc"):
        moved_by_name = sorted(name for name, words in by_name.items() if port in words)
        moved_by_structure = sorted(name for name, words in by_structure.items() if port in words)
        assert moved_by_name == moved_by_structure
