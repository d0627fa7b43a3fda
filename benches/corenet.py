"""Core netlist rewrites"""

import collections
import dataclasses
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402
from model.spice import SpiceError  # noqa: E402

CORE = "inulo_core"
FINGER_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
PLATE_MODEL = "sky130_fd_pr__cap_mim_m3_1"
GATE = "xs1_fbg"
TAIL = "xs1_tail"
PLATE = "xcc_ni"
V1 = "v1"
FINGERS = 8
SWITCHES = 6
GROUND = {"0", "gnd"}

# terminals before the value or model, by the element's first letter; x counts its own
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "m": 4}


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    rest: list

    @property
    def model(self):
        return self.rest[0].lower() if self.name[0].lower() == "x" else ""

    def text(self):
        return " ".join([self.name, *self.nodes, *self.rest])


@dataclasses.dataclass
class Subckt:
    """A subcircuit as read, its cards text; once flattened, its cards are Elements."""

    name: str
    ports: list
    cards: list
    parameters: bool = False


def cards(text):
    """Logical lines: comments dropped, continuations joined, '=' closed up."""
    found = []
    for raw in text.splitlines():
        line = re.sub(r"(;|\s\$(\s|$)).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+"):
            if not found:
                raise SpiceError(f"a continuation with nothing before it: {raw.strip()}")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def parse(text):
    """The netlist's subcircuits by lower-case name, and its global nets.

    A name defined twice keeps its first definition, as ngspice does: sign-off puts extracted cells before a
    schematic that carries its own copies of them.
    """
    subckts, names, inside = {}, set(GROUND), None
    for card in cards(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside is not None:
                raise SpiceError(f"a .subckt inside .subckt {inside.name}: {card}")
            if len(words) < 2:
                raise SpiceError(f"a .subckt with no name: {card}")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            inside = Subckt(words[1], ports, [], len(ports) != len(words) - 2)
        elif head == ".ends":
            if inside is None:
                raise SpiceError(f"an .ends with no .subckt: {card}")
            subckts.setdefault(inside.name.lower(), inside)
            inside = None
        elif head == ".global":
            names.update(word.lower() for word in words[1:])
        elif inside is not None:
            inside.cards.append(card)
    if inside is not None:
        raise SpiceError(f".subckt {inside.name} has no .ends")
    return subckts, names


def element(card):
    """One device line split into name, terminals and the rest."""
    words = card.split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"]
        end = plain[0] if plain else len(words)
        if end < 3:
            raise SpiceError(f"an instance with no terminals or no subcircuit: {card}")
        return Element(words[0], [word.lower() for word in words[1:end - 1]], words[end - 1:])
    if kind not in NODE_COUNTS:
        raise SpiceError(f"a line that the flattener does not read: {card}")
    count = NODE_COUNTS[kind]
    if len(words) < count + 1:
        raise SpiceError(f"fewer terminals than a {kind} element has: {card}")
    return Element(words[0], [word.lower() for word in words[1:count + 1]], words[count + 1:])


def flattened(subckts, names, name, above=()):
    """The named subcircuit with every instance of another subcircuit of the netlist expanded.

    An inner net or device of instance xs1 takes the prefix xs1_, as the extraction names them.
    """
    key = name.lower()
    if key not in subckts:
        raise SpiceError(f"no .subckt {name} in the netlist")
    if key in above:
        raise SpiceError(f".subckt {name} holds itself")
    top = subckts[key]
    flat = []
    for card in top.cards:
        if card.startswith("."):
            raise SpiceError(f"a line in .subckt {top.name} that the flattener does not read: {card}")
        device = element(card)
        if device.model not in subckts:
            flat.append(device)
            continue

        # expand one instance
        inner = subckts[device.model]
        if inner.parameters or len(device.rest) > 1:
            raise SpiceError(f"{device.name} in {top.name}: parameters of a subcircuit are not flattened")
        if len(device.nodes) != len(inner.ports):
            raise SpiceError(f"{device.name} in {top.name} has {len(device.nodes)} terminals, "
                             f"{inner.name} {len(inner.ports)} ports")
        prefix = device.name.lower() + "_"
        outside = dict(zip(inner.ports, device.nodes))
        for part in flattened(subckts, names, inner.name, (*above, key)).cards:
            nodes = [outside.get(node, node if node in names else prefix + node) for node in part.nodes]
            flat.append(Element(part.name[0] + prefix + part.name, nodes, part.rest))
    return Subckt(top.name, top.ports, flat)


def flat_core(text):
    subckts, names = parse(text)
    return flattened(subckts, names, CORE)


def on(node, net):
    # a resistance extraction cuts a net into NET and pieces NET__*
    return node == net or node.startswith(net + "__")


def is_mos(device):
    return device.model.startswith("sky130_fd_pr__") and "fet" in device.model and len(device.nodes) == 4


def parameter(device, key):
    for word in device.rest[1:]:
        name, _, value = word.partition("=")
        if name.lower() == key:
            return float(value)
    return None


def core_nets(core):
    """The nets that the rewrites work on: FB's gate net, the tail, Cc's plate and V1.

    An extraction that carries the schematic's names has them as xs1_fbg, xs1_tail, xcc_ni and v1. Under a
    planted layout fault only the top cell's labels are named, so the nets are then found from the devices: the
    16 input fingers share the tail, the REF side has its gates on the port vref, Cc's units have their top plates
    on vout, and the lvt series switches join the plate to V1.
    """
    nodes = {node for device in core.cards for node in device.nodes}
    if {GATE, TAIL, PLATE, V1} <= nodes:
        return {"gate": GATE, "tail": TAIL, "plate": PLATE, "v1": V1}

    # find them by structure: the tail is the channel end that most w=5 l=1 lvt fingers share
    candidates = [device for device in core.cards if device.model == FINGER_MODEL and len(device.nodes) == 4
                  and parameter(device, "w") == 5 and parameter(device, "l") == 1]
    ends = collections.Counter(end for device in candidates for end in {device.nodes[0], device.nodes[2]})
    if not ends:
        raise SpiceError(f"{CORE}: no input fingers of w=5 l=1 among its devices")
    tail = ends.most_common(1)[0][0]
    pair = [device for device in candidates if tail in (device.nodes[0], device.nodes[2])
            and device.nodes[1] not in (tail, "vdd")]
    check_count(pair, 2 * FINGERS, "input fingers on the tail")
    gates = {device.nodes[1] for device in pair} - {"vref"}
    plates = {device.nodes[1] for device in core.cards if device.model == PLATE_MODEL and device.nodes[0] == "vout"}
    if len(gates) != 1 or len(plates) != 1:
        raise SpiceError(f"{CORE}: no single FB gate net and Cc plate among its devices")
    plate = plates.pop()
    switches = [device for device in core.cards if is_mos(device) and device.model.endswith("_lvt")
                and plate in (device.nodes[0], device.nodes[2])]
    v1s = {end for device in switches for end in (device.nodes[0], device.nodes[2])} - {plate}
    if len(v1s) != 1:
        raise SpiceError(f"{CORE}: the lvt switches on Cc's plate do not share one V1")
    return {"gate": gates.pop(), "tail": tail, "plate": plate, "v1": v1s.pop()}


def input_fingers(core, nets):
    """ea_stage1's FB-side input fingers: gate on its fbg, drain or source on its tail."""
    return [device for device in core.cards
            if device.model == FINGER_MODEL and len(device.nodes) == 4 and on(device.nodes[1], nets["gate"])
            and (on(device.nodes[0], nets["tail"]) or on(device.nodes[2], nets["tail"]))]


def series_switches(core, nets):
    """miller_cap's series gate: one channel end on its plate ni, the other on v1."""
    found = []
    for device in core.cards:
        ends = (device.nodes[0], device.nodes[2]) if is_mos(device) else ()
        if any(on(end, nets["plate"]) for end in ends) and any(on(end, nets["v1"]) for end in ends):
            found.append(device)
    return found


def plate_couplings(core, nets):
    """Wiring capacitance between Cc's plate ni and v1, which the extraction adds beside the series gate."""
    return [device for device in core.cards if device.name[0].lower() == "c"
            and any(on(node, nets["plate"]) for node in device.nodes)
            and any(on(node, nets["v1"]) for node in device.nodes)]


def check_count(found, wanted, what):
    if len(found) != wanted:
        names = ", ".join(device.name for device in found) or "none"
        raise SpiceError(f"found {len(found)} {what} in {CORE}, expected {wanted}: {names}")


def check_free(core, nets):
    used = set(core.ports) | {node for device in core.cards for node in device.nodes}
    if taken := [net for net in nets if net in used]:
        raise SpiceError(f"{CORE} already has a net {', '.join(taken)}")


def subckt_text(core, title):
    lines = [f"* {title}", f".subckt {core.name} {' '.join(core.ports)}"]
    lines += [device.text() for device in core.cards]
    return "\n".join(lines + [f".ends {core.name}", ""])


def without_subckts(lines, names):
    """The lines less every .subckt block of the given lower-case names, and the blocks taken out."""
    kept, taken, depth, block = [], {}, 0, None
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            depth += 1
            if depth == 1 and len(words) > 1 and words[1].lower() in names:
                block = words[1].lower()
                taken.setdefault(block, [])
        if block is not None:
            taken[block].append(line)
        else:
            kept.append(line)
        if head == ".ends":
            depth -= 1
            if depth == 0:
                block = None
    return kept, taken


def with_offset(text, shifted="fbg_offset", source="voffset", value="{vos}"):
    """The netlist with the core flattened and its FB-side input fingers gated from fbg through a source."""
    core = flat_core(text)
    check_free(core, [shifted])
    nets = core_nets(core)
    fingers = input_fingers(core, nets)
    check_count(fingers, FINGERS, "FB-side input fingers")

    # move the gates
    for device in fingers:
        device.nodes[1] = shifted
    core.cards.append(Element(source, [shifted, nets["gate"]], [value]))

    # replace the core's definition
    kept, _ = without_subckts(text.splitlines(), {CORE})
    return "\n".join(kept) + "\n" + subckt_text(core, f"{CORE}, flat, with a source in series with the FB-side input gates")


def split_core(text, name=f"{CORE}_split", gates="fb_gates", capacitor="v1_cc"):
    """The netlist with a flat copy of the core opened at FB's input gates and at Cc's series switches.

    The copy's last four ports are FB's divider side (fbg, behind the cal switches), the input gates, V1 and
    Cc's side of the switches.
    """
    if name.lower() in parse(text)[0]:
        raise SpiceError(f"the netlist already has a .subckt {name}")
    core = flat_core(text)
    check_free(core, [gates, capacitor])
    nets = core_nets(core)
    if extra := [net for net in (nets["gate"], nets["v1"]) if net in core.ports]:
        raise SpiceError(f"{CORE} has {', '.join(extra)} as a port already")
    fingers = input_fingers(core, nets)
    switches = series_switches(core, nets)
    check_count(fingers, FINGERS, "FB-side input fingers")
    check_count(switches, SWITCHES, "series switches of Cc")

    # open FB at the gates
    for device in fingers:
        device.nodes[1] = gates

    # open V1 at the switches
    # The plate's coupling to V1 goes with them: left on V1 it would carry the injection past the probe, and the
    # switch resistance would read about 5% high.
    for device in switches:
        end = 0 if on(device.nodes[0], nets["v1"]) else 2
        device.nodes[end] = capacitor
    for device in plate_couplings(core, nets):
        end = 0 if on(device.nodes[0], nets["v1"]) else 1
        device.nodes[end] = capacitor

    core.name = name
    core.ports = [*core.ports, nets["gate"], gates, nets["v1"], capacitor]
    return text.rstrip("\n") + "\n" + subckt_text(core, f"{CORE}, flat, opened at FB's input gates and at Cc's series switches")


# bench decks

def inlined(lines):
    """The deck's own includes from the project, read in, with $ROOT made absolute as in the decks."""
    kept = []
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        path = pathlib.Path(match.group(1).replace("$ROOT", str(ROOT))) if match else None
        if path is not None and ROOT in path.resolve().parents:
            kept += inlined([text.replace("$ROOT", str(ROOT)) for text in path.read_text().splitlines()])
        else:
            kept.append(line)
    return kept


def compose(text, body):
    """The cells to simulate, the deck's other lines and where the core came from.

    The deck's own definitions of the netlist's cells are dropped. The core comes from the netlist where the
    bench lists it, and otherwise from the schematic that the deck includes.
    """
    defined = set(parse(text)[0])
    body, own = without_subckts(body, defined | {CORE})
    if CORE in defined:
        return text, body, "netlist"
    if CORE not in own:
        raise SpiceError(f"neither the netlist nor the deck defines {CORE}")
    return text.rstrip("\n") + "\n" + "\n".join(own[CORE]) + "\n", body, "deck's schematic"


def header_parameters(text):
    """Names that the corner's header sets with .param."""
    names = set()
    for card in cards(text):
        if card.lower().startswith(".param"):
            names.update(name.lower() for name in re.findall(r"(\w+)=", card))
    return names


def without_parameters(lines, names):
    """The deck's lines less its own .param values of the given names."""
    kept = []
    for line in lines:
        match = re.match(r"\s*\.param\s+(.*)", line, re.IGNORECASE)
        if not match or not names & {name.lower() for name in re.findall(r"(\w+)\s*=", match.group(1))}:
            kept.append(line)
            continue

        # drop the header's names, and refuse a line that the pairs do not cover
        pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", match.group(1))
        if "".join(f"{name}={value}" for name, value in pairs) != re.sub(r"\s+", "", match.group(1)):
            raise SpiceError(f"a .param line that the deck reader does not read: {line.strip()}")
        left = [f"{name}={value}" for name, value in pairs if name.lower() not in names]
        if left:
            kept.append(".param " + " ".join(left))
    return kept


def deck_and_core(deck, cells, progress):
    """The cells with the core in them and the deck's other lines, for a bench deck under benches/."""
    body = inlined(spice.deck_body(ROOT / "benches" / deck, ROOT))
    text, body, source = compose(pathlib.Path(cells).read_text(), body)
    progress(f"{CORE} from the {source}")
    return text, body


def run_deck(folder, name, lines, figures):
    """Run the composed deck and print the figures that it echoes."""
    log = spice.run(folder, name, lines)
    if "unable to open" in log.lower():
        raise SpiceError(f"a file of the deck could not be opened, see {name}.log")
    for figure, value in spice.figures(log, figures).items():
        print(f"{figure} = {value:.6g}", flush=True)
