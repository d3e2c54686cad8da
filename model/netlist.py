import dataclasses
import re

LEGS = ("0", "1", "2", "3", "4", "5", "h")
BIT_PINS = {"t0": "0", "t1": "1", "t2": "2", "t3": "3", "t4": "4", "t5": "5", "half": "h"}
SIDES = ("p", "n")


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    rest: str

    @property
    def kind(self):
        if "cap_mim" in self.model:
            return "cap"
        if "res_" in self.model:
            return "res"
        if "fet" in self.model:
            return "mos"
        return "other"

    @property
    def terminals(self):
        """The signal nodes: both plates, both resistor ends, or drain and source."""
        if self.kind == "mos":
            return [self.nodes[0], self.nodes[2]]
        return self.nodes[:2]

    def line(self, rename):
        nodes = " ".join(rename.get(node, node) for node in self.nodes)
        return f"{self.name} {nodes} {self.model} {self.rest}".rstrip()


@dataclasses.dataclass
class Group:
    """Resistors between two boundary nets, in any series and parallel arrangement."""
    devices: list
    ends: tuple


@dataclasses.dataclass
class Switch:
    mos: Device
    gate_resistor: Device
    bit: str


def subckt(text, name):
    """Ports and devices of one .subckt, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
            break
    if start is None:
        raise NetlistError(f"no .subckt {name}")
    ports = lines[start].split()[2:]
    devices = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return ports, devices
        if not line or line[0] in "*.":
            continue
        devices.append(_device(line))
    raise NetlistError(f".subckt {name} has no .ends")


def _device(line):
    words = line.split()
    if words[0][0] not in "Xx":
        raise NetlistError(f"unexpected device {line!r}")
    for index, word in enumerate(words[1:], 1):
        if word.startswith("sky130_fd_pr__"):
            return Device(words[0], words[1:index], word, " ".join(words[index + 1:]))
    raise NetlistError(f"no kit model in {line!r}")


@dataclasses.dataclass
class Network:
    """The rccr_network schematic sorted into the model's elements."""
    a: dict                # side: net of the a node
    input_caps: dict       # side: C1, C2
    bias: dict             # side: group to vcm
    i_caps: dict           # side: C3, C4
    q_caps: dict           # side: C5, C6
    i_base: dict           # side: group between a and i
    q_base: dict           # side: group between q and vcm
    i_legs: dict           # (side, leg): (switch, group from its far end to i)
    q_legs: dict           # (side, leg): (switch, group from its far end to q)
    q_mid: dict            # leg: net between the two switches of a Q leg


def network(text, name="rccr_network"):
    ports, devices = subckt(text, name)
    need = {"vss", "vcm", "lo_p", "lo_n", "i_p", "i_n", "q_p", "q_n", *BIT_PINS}
    if missing := need - set(ports):
        raise NetlistError(f"{name} lacks ports {sorted(missing)}")
    caps = [device for device in devices if device.kind == "cap"]
    others = [device for device in devices if device.kind not in ("cap", "res", "mos")]
    if others:
        raise NetlistError(f"unexpected devices {[device.name for device in others]}")

    # INPUT CAPACITORS NAME THE A NODES
    a, input_caps = {}, {}
    for side in SIDES:
        found = [cap for cap in caps if f"lo_{side}" in cap.terminals]
        if len(found) != 1:
            raise NetlistError(f"expected one capacitor on lo_{side}, found {len(found)}")
        input_caps[side] = found[0]
        a[side] = next(node for node in found[0].terminals if node != f"lo_{side}")

    i_caps = {side: _one_cap(caps, {f"i_{side}", "vss"}) for side in SIDES}
    q_caps = {side: _one_cap(caps, {a[side], f"q_{side}"}) for side in SIDES}
    if len(caps) != 6:
        raise NetlistError(f"expected 6 capacitors, found {len(caps)}")

    # SWITCHES AND RESISTOR GROUPS
    fixed = set(ports) | set(a.values())
    mos = [device for device in devices if device.kind == "mos"]
    resistors = [device for device in devices if device.kind == "res"]
    gate_resistors, switches = {}, {}
    for device in mos:
        gate = device.nodes[1]
        found = [res for res in resistors if gate in res.terminals]
        if len(found) != 1:
            raise NetlistError(f"{device.name}: expected one gate resistor, found {len(found)}")
        bit = next(node for node in found[0].terminals if node != gate)
        if bit not in BIT_PINS:
            raise NetlistError(f"{device.name}: gate resistor goes to {bit}, not to a trim bit")
        gate_resistors[found[0].name] = found[0]
        switches[device.name] = Switch(device, found[0], BIT_PINS[bit])
    diffusion = {node for device in mos for node in device.terminals}
    boundary = fixed | diffusion
    groups = _groups([res for res in resistors if res.name not in gate_resistors], boundary)

    def group_between(one, two):
        found = [group for group in groups if set(group.ends) == {one, two}]
        return found

    bias = {}
    i_base, q_base = {}, {}
    for side in SIDES:
        bias[side] = _only(group_between(a[side], "vcm"), f"bias resistor of side {side}")
        i_base[side] = _only(group_between(a[side], f"i_{side}"), f"I base of side {side}")
        q_base[side] = _only(group_between(f"q_{side}", "vcm"), f"Q base of side {side}")

    # LEGS
    i_legs, q_legs, q_mid = {}, {}, {}
    for switch in switches.values():
        drain, source = switch.mos.terminals
        for side in SIDES:
            if a[side] in (drain, source):
                far = source if drain == a[side] else drain
                group = _only(group_between(far, f"i_{side}"), f"units of {switch.mos.name}")
                key = (side, switch.bit)
                if key in i_legs:
                    raise NetlistError(f"two I legs on bit {switch.bit}, side {side}")
                i_legs[key] = (switch, group)
                break
        else:
            for side in SIDES:
                ends = [end for end in (drain, source) if group_between(end, f"q_{side}")]
                if ends:
                    far = ends[0]
                    mid = source if far == drain else drain
                    group = _only(group_between(far, f"q_{side}"), f"units of {switch.mos.name}")
                    key = (side, switch.bit)
                    if key in q_legs:
                        raise NetlistError(f"two Q leg halves on bit {switch.bit}, side {side}")
                    q_legs[key] = (switch, group)
                    if q_mid.setdefault(switch.bit, mid) != mid:
                        raise NetlistError(f"Q leg {switch.bit}: halves do not share a midpoint")
                    break
            else:
                raise NetlistError(f"{switch.mos.name} belongs to no bank leg")
    for side in SIDES:
        for leg in LEGS:
            if (side, leg) not in i_legs or (side, leg) not in q_legs:
                raise NetlistError(f"leg {leg} of side {side} is missing")

    used = {id(group) for group in [*bias.values(), *i_base.values(), *q_base.values()]}
    used |= {id(group) for _, group in [*i_legs.values(), *q_legs.values()]}
    if len(used) != len(groups):
        raise NetlistError("resistors that belong to no element of the model")
    return Network(a, input_caps, bias, i_caps, q_caps, i_base, q_base, i_legs, q_legs, q_mid)


def _one_cap(caps, nodes):
    return _only([cap for cap in caps if set(cap.terminals) == nodes], f"capacitor between {sorted(nodes)}")


def _only(found, what):
    if len(found) != 1:
        raise NetlistError(f"expected one {what}, found {len(found)}")
    return found[0]


def _groups(resistors, boundary):
    """Resistors joined through nets that are not on the boundary, each with its two boundary ends."""
    parent = list(range(len(resistors)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    by_net = {}
    for index, res in enumerate(resistors):
        for node in res.terminals:
            if node not in boundary:
                by_net.setdefault(node, []).append(index)
    for members in by_net.values():
        for index in members[1:]:
            parent[root(index)] = root(members[0])
    sets = {}
    for index in range(len(resistors)):
        sets.setdefault(root(index), []).append(resistors[index])
    # Groups in parallel between the same two nets are one group
    merged = {}
    for members in sets.values():
        ends = tuple(sorted({node for res in members for node in res.terminals if node in boundary}))
        if len(ends) != 2:
            raise NetlistError(f"resistors {[res.name for res in members]} end on {list(ends)}, not on two nets")
        merged.setdefault(ends, []).extend(members)
    return [Group(members, ends) for ends, members in merged.items()]


@dataclasses.dataclass
class Buffer:
    ports: list
    gate: dict             # side: gate net


def buffer(text, name="sf_buffer"):
    ports, devices = subckt(text, name)
    gate = {}
    for side in SIDES:
        found = [device for device in devices if device.kind == "cap" and f"in_{side}" in device.terminals]
        cap = _only(found, f"coupling capacitor on in_{side}")
        gate[side] = next(node for node in cap.terminals if node != f"in_{side}")
    return Buffer(ports, gate)


CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def wiring(text, name="iq_core"):
    """Extracted capacitors of a subckt, as (net, net, farad)."""
    found = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if inside and words and words[0].lower().startswith(".ends"):
            break
        if inside and (match := CAPACITOR.match(line)):
            try:
                value = float(match[3])
            except ValueError as error:
                raise NetlistError(f"unreadable capacitor {line!r}") from error
            found.append((match[1], match[2], value))
    if not found:
        raise NetlistError(f"no extracted capacitors in {name}")
    return found
