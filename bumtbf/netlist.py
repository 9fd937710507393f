from collections import deque
from dataclasses import dataclass

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUPPLIES = ("VDD", "VSS")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str

    def other(self, net):
        return self.source if net == self.drain else self.drain


def _lines(subckt_text):
    lines = []
    for raw in subckt_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _parse(subckt_text):
    """The subcircuit's name, ports and transistors, in netlist order."""
    lines = _lines(subckt_text)
    header = lines[0].split() if lines else []
    if len(header) < 2 or header[0].lower() != ".subckt":
        raise NetlistError("text does not begin with a .subckt line")
    name = header[1]
    ports = [field for field in header[2:] if "=" not in field]

    transistors = []
    for line in lines[1:]:
        if line.lower().startswith(".ends"):
            break
        if line[0] not in "Xx":
            continue
        fields = line.split()
        positional = []
        for field in fields:
            if "=" in field:
                break
            positional.append(field)
        if len(positional) < 6:
            raise NetlistError(f"{name}: too few fields in transistor line {line!r}")
        if len(positional) > 6 or positional[5] not in MODELS:
            raise NetlistError(f"{name}: {positional[0]} is not a {' or '.join(MODELS)} "
                               f"transistor: {line!r}")
        transistors.append(Transistor(positional[0], positional[1], positional[2],
                                      positional[3]))
    return name, ports, transistors


class _Graph:
    def __init__(self, ports, transistors):
        self.ports = set(ports)
        self.transistors = transistors
        self.channels = {}
        self.gates = set()
        for index, transistor in enumerate(transistors):
            self.gates.add(transistor.gate)
            for net in (transistor.drain, transistor.source):
                self.channels.setdefault(net, []).append(index)

    def internal(self, net):
        return (len(self.channels.get(net, ())) == 2 and net not in self.gates
                and net not in self.ports and net not in SUPPLIES)

    def end(self, index, net):
        """The net reached leaving transistor index at net, through any series stack."""
        used = {index}
        while self.internal(net):
            following = [other for other in self.channels[net] if other not in used]
            if not following:
                return None
            index = following[0]
            used.add(index)
            net = self.transistors[index].other(net)
        return None if net in SUPPLIES else net

    def edges(self, net):
        """Nets driven by net, and all nets one step from it, each in netlist order."""
        driven = []
        neighbours = []
        for index, transistor in enumerate(self.transistors):
            reached = []
            if transistor.gate == net:
                reached = [self.end(index, transistor.drain), self.end(index, transistor.source)]
                driven += [target for target in reached if target not in (None, net)]
            for terminal in (transistor.drain, transistor.source):
                if terminal == net:
                    reached.append(self.end(index, transistor.other(terminal)))
            neighbours += [target for target in reached if target not in (None, net)]
        return list(dict.fromkeys(driven)), list(dict.fromkeys(neighbours))


def latch_pair(subckt_text, data_pin):
    """The master latch's two nodes, the one nearer data_pin first."""
    name, ports, transistors = _parse(subckt_text)
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise NetlistError(f"{name}: no {' and '.join(missing)} port")
    if data_pin not in ports:
        raise NetlistError(f"{name}: data pin {data_pin!r} is not a port "
                           f"(ports: {' '.join(ports)})")
    if data_pin in SUPPLIES:
        raise NetlistError(f"{name}: data pin {data_pin!r} is a supply")

    graph = _Graph(ports, transistors)
    edges = {}

    def edges_of(net):
        if net not in edges:
            edges[net] = graph.edges(net)
        return edges[net]

    # breadth first from the data pin
    seen = {data_pin}
    queue = deque([data_pin])
    while queue:
        net = queue.popleft()
        driven, neighbours = edges_of(net)
        for target in driven:
            if net in edges_of(target)[0]:
                return net, target
        for neighbour in neighbours:
            if neighbour not in seen:
                seen.add(neighbour)
                queue.append(neighbour)

    raise NetlistError(f"{name}: no cross-coupled pair reached from {data_pin}")
