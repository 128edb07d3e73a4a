import argparse
import heapq
import os
import re
import sys
from itertools import count
from pathlib import Path

# The weakest-first drop pass must pick the same links on every machine, and
# threaded BLAS sums in a varying order.
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

import numpy as np  # noqa: E402

DEFAULT_SUPPLIES = ("VIN", "VSS")
DEFAULT_PATHS = ("VOUT",)
DEFAULT_DROP = 0.1
BULK_TARGETS = ("source", "pin")

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)
RESISTOR = re.compile(r"^sky130_fd_pr__res_", re.I)


class ReduceError(RuntimeError):
    pass


# PARSING
def spice_number(text, where):
    found = NUMBER.match(text)
    if not found:
        raise ReduceError(f"{where}: cannot read the value {text!r}")
    value = float(found.group(1))
    if found.group(2):
        value *= SCALE[found.group(2).lower()]
    return value


class Device:
    """An X line, split into its nodes, model and parameters."""

    def __init__(self, words, where):
        self.name = words[0]
        plain = [word for word in words[1:] if "=" not in word]
        self.params = [word for word in words[1:] if "=" in word]
        if len(plain) < 2 or words[1:len(plain) + 1] != plain:
            raise ReduceError(f"{where}: cannot read the device line")
        self.nodes, self.model = plain[:-1], plain[-1]
        self.bulk, self.channel = None, ()
        if MOSFET.match(self.model):
            if len(self.nodes) != 4:
                raise ReduceError(f"{where}: MOSFET {self.name} has {len(self.nodes)} nodes, not 4")
            self.bulk, self.channel = 3, (0, 2)
        elif RESISTOR.match(self.model):
            if len(self.nodes) not in (2, 3):
                raise ReduceError(f"{where}: resistor {self.name} has {len(self.nodes)} nodes, not 2 or 3")
            self.bulk, self.channel = (2 if len(self.nodes) == 3 else None), (0, 1)

    def line(self):
        return " ".join([self.name, *self.nodes, self.model, *self.params])


class Netlist:
    def __init__(self, text, source):
        self.source = source
        self.comments, self.subckt, self.ends = [], None, None
        self.devices, self.resistors, self.capacitors = [], [], []
        for number, line in logical_lines(text):
            self.read(line, f"{source}:{number}")
        if self.subckt is None:
            raise ReduceError(f"{source}: no .subckt line")
        if self.ends is None:
            raise ReduceError(f"{source}: no .ends line")

    def read(self, line, where):
        words = line.split()
        if not words or words[0].startswith("*"):
            if self.subckt is None:
                self.comments.append(line.rstrip())
            return
        first = words[0].lower()
        if self.subckt is None or self.ends is not None:
            if first == ".subckt" and self.subckt is None:
                if len(words) < 3:
                    raise ReduceError(f"{where}: .subckt line without ports")
                self.subckt = words
                return
            raise ReduceError(f"{where}: unexpected line outside the subcircuit: {line.strip()}")
        if first.startswith(".ends"):
            self.ends = words
        elif first[0] == "x":
            self.devices.append(Device(words, where))
        elif first[0] in "rc":
            if len(words) != 4:
                raise ReduceError(f"{where}: expected name, two nodes and a value: {line.strip()}")
            value = spice_number(words[3], where)
            if first[0] == "r":
                if value <= 0:
                    raise ReduceError(f"{where}: resistor {words[0]} is {words[3]} Ohm, not positive")
                self.resistors.append((words[0], words[1], words[2], value, words[3]))
            else:
                self.capacitors.append((words[0], words[1], words[2], value))
        else:
            raise ReduceError(f"{where}: cannot read the line: {line.strip()}")

    @property
    def ports(self):
        return self.subckt[2:]


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined or joined[-1][1].lstrip().startswith("*"):
                raise ReduceError(f"line {number}: continuation without a line to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


# NETS
def member(node, net):
    """Whether a node is the pin of net or one of the pieces that Magic names after it."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def net_of(node, nets):
    for net in nets:
        if member(node, net):
            return net
    return None


# ELIMINATION
class Network:
    """The conductance graph of the supply nets, with the capacitors that touch it."""

    def __init__(self):
        self.links = {}  # node -> {neighbour: siemens}
        self.capacitors = {}  # (node, node) sorted -> farads
        self.touching = {}  # node -> set of capacitor keys
        self.shorted = 0.0

    def add_link(self, first, second, siemens):
        for one, other in ((first, second), (second, first)):
            neighbours = self.links.setdefault(one, {})
            neighbours[other] = neighbours.get(other, 0.0) + siemens

    def remove_link(self, first, second):
        del self.links[first][second]
        del self.links[second][first]

    def add_capacitor(self, first, second, farads):
        if first == second:
            self.shorted += farads
            return
        key = tuple(sorted((first, second)))
        self.capacitors[key] = self.capacitors.get(key, 0.0) + farads
        for node in key:
            self.touching.setdefault(node, set()).add(key)

    def take_capacitors(self, node):
        taken = []
        for key in sorted(self.touching.pop(node, ())):
            other = key[1] if key[0] == node else key[0]
            self.touching[other].discard(key)
            taken.append((other, self.capacitors.pop(key)))
        return taken

    def eliminate(self, node):
        """Star-mesh step on one node."""
        neighbours = self.links.pop(node, {})
        total = sum(neighbours.values())
        for other in neighbours:
            del self.links[other][node]

        # Capacitance goes to the neighbours in proportion to their conductance.
        carried = self.take_capacitors(node)
        if carried and not neighbours:
            raise ReduceError(f"node {node} holds capacitance but has no resistive path to a kept node")
        for other, farads in carried:
            for neighbour, siemens in neighbours.items():
                self.add_capacitor(neighbour, other, farads * siemens / total)

        order = list(neighbours)
        for k, first in enumerate(order):
            for second in order[k + 1:]:
                self.add_link(first, second, neighbours[first] * neighbours[second] / total)


# REDUCTION
class Reduction:
    def __init__(self, netlist, supplies, paths, drop, bulk_to):
        if not 0 <= drop < 1:
            raise ReduceError(f"drop fraction {drop} is not in [0, 1)")
        if bulk_to not in BULK_TARGETS:
            raise ReduceError(f"bulk target {bulk_to} is not one of {', '.join(BULK_TARGETS)}")
        self.netlist, self.drop, self.bulk_to = netlist, drop, bulk_to
        self.supplies, self.paths = list(supplies), list(paths)
        self.spelling = {}
        self.check_nets()

        self.pins = {net.lower(): next(port for port in netlist.ports if port.lower() == net.lower())
                     for net in self.supplies}
        self.tied = [0, 0]  # to a source, to the pin
        self.eliminated = 0
        self.dropped = 0
        self.worst_rise = 0.0
        self.capacitance_before = sum(farads for *_, farads in netlist.capacitors)

    def check_nets(self):
        nodes = set()
        for device in self.netlist.devices:
            nodes.update(node.lower() for node in device.nodes)
        for _, first, second, *_ in self.netlist.resistors:
            nodes.update((first.lower(), second.lower()))
        ports = [port.lower() for port in self.netlist.ports]
        for kind, nets in (("supply", self.supplies), ("path", self.paths)):
            for net in nets:
                if net.lower() not in ports:
                    raise ReduceError(f"{kind} net {net} is not a port of {self.netlist.subckt[1]}")
                if not any(member(node, net) for node in nodes):
                    raise ReduceError(f"{kind} net {net} is absent from the netlist")
        shared = {net.lower() for net in self.supplies} & {net.lower() for net in self.paths}
        if shared:
            raise ReduceError(f"net {sorted(shared)[0]} is given as both a supply and a path")

    def node(self, name):
        """The node's identity, since ngspice ignores case, keeping its first spelling for the output."""
        return self.spelling.setdefault(name.lower(), name).lower()

    def run(self):
        network, kept, protected = Network(), set(), set()

        # BULK TIES
        # A bulk goes to its device's own channel terminal on the same net when
        # there is one, and to the pin otherwise. Tied to the pin, every bulk
        # moved the loop's phase margin at 2 mA (tt, 27 C, 1.8 V) by +0.35 deg
        # against the full extraction, and tied to the sources by -0.03 deg.
        for device in self.netlist.devices:
            if device.bulk is None:
                continue
            net = net_of(device.nodes[device.bulk], self.supplies)
            if not net:
                continue
            target = self.pins[net.lower()]
            if self.bulk_to == "source":
                target = next((device.nodes[position] for position in device.channel
                               if net_of(device.nodes[position], self.supplies) == net), target)
            if device.nodes[device.bulk] != target:
                device.nodes[device.bulk] = target
                self.tied[target == self.pins[net.lower()]] += 1

        # KEPT AND PROTECTED NODES
        for pin in self.pins.values():
            kept.add(self.node(pin))
        for device in self.netlist.devices:
            for name in device.nodes:
                if net_of(name, self.supplies):
                    kept.add(self.node(name))
            if len(device.channel) == 2:
                ends = [device.nodes[position] for position in device.channel]
                for name, other in (ends, ends[::-1]):
                    if net_of(name, self.supplies) and net_of(other, self.paths):
                        protected.add(self.node(name))

        # SUPPLY GRAPH
        self.other_resistors = []
        for resistor in self.netlist.resistors:
            name, first, second, ohms, _ = resistor
            first_net, second_net = net_of(first, self.supplies), net_of(second, self.supplies)
            if first_net and first_net == second_net:
                if first.lower() != second.lower():
                    network.add_link(self.node(first), self.node(second), 1 / ohms)
                continue
            for end, net in ((first, first_net), (second, second_net)):
                if net:
                    kept.add(self.node(end))
            self.other_resistors.append(resistor)
        for _, first, second, farads in self.netlist.capacitors:
            network.add_capacitor(self.node(first), self.node(second), farads)

        # ELIMINATION
        # Least degree first, with stale heap entries skipped on the way out.
        candidates = {node for node in set(network.links) | set(network.touching)
                      if node not in kept and net_of(node, self.supplies)}
        heap, tiebreak = [], count()
        for node in sorted(candidates):
            heapq.heappush(heap, (len(network.links.get(node, ())), next(tiebreak), node))
        while heap:
            degree, _, node = heapq.heappop(heap)
            if node not in candidates:
                continue
            if degree != len(network.links.get(node, ())):
                heapq.heappush(heap, (len(network.links.get(node, ())), next(tiebreak), node))
                continue
            neighbours = list(network.links.get(node, ()))
            network.eliminate(node)
            candidates.discard(node)
            self.eliminated += 1
            for neighbour in neighbours:
                if neighbour in candidates:
                    heapq.heappush(heap, (len(network.links[neighbour]), next(tiebreak), neighbour))

        # THINNING
        for net in self.supplies:
            pin = self.pins[net.lower()].lower()
            nodes = sorted(node for node in network.links if member(node, net))
            self.dropped += self.thin(network, net, pin, nodes, protected)
        self.network = network
        return self

    def thin(self, network, net, pin, nodes, protected):
        """Drop the weak links that remain on one supply net, and return how many went."""
        index = {node: k for k, node in enumerate(nodes)}
        if pin not in index:
            raise ReduceError(f"no wire resistance of {net} reaches its pin")
        reached, pending = {pin}, [pin]
        while pending:
            for other in network.links[pending.pop()]:
                if other not in reached:
                    reached.add(other)
                    pending.append(other)
        if len(reached) != len(nodes):
            lost = sorted(set(nodes) - reached)[0]
            raise ReduceError(f"node {self.spelling[lost]} of {net} has no resistive path to its pin")
        if self.drop == 0:
            return 0

        ground = index[pin]
        impedance = np.linalg.inv(grounded_laplacian(network, index, ground))
        impedance[ground, ground] = 0
        exact = np.diag(impedance).copy()
        exact[ground] = 1

        # A link is dropped, smallest share of current first, only while the
        # resistance from the pin to every node of the net stays within the
        # drop fraction of its exact value. The share is the conductance times
        # the effective resistance between the ends, and a share of one marks
        # a link that alone holds part of the net. Links at a protected node
        # always stay.
        candidates = []
        for node in nodes:
            for other, siemens in network.links[node].items():
                if node < other and node not in protected and other not in protected:
                    first, second = index[node], index[other]
                    share = siemens * (impedance[first, first] + impedance[second, second]
                                       - 2 * impedance[first, second])
                    candidates.append((share, node, other))
        candidates.sort()
        dropped = 0
        for _, node, other in candidates:
            first, second = index[node], index[other]
            siemens = network.links[node][other]
            column = impedance[:, first] - impedance[:, second]
            share = siemens * (column[first] - column[second])
            if share > 1 - 1e-9:
                continue
            step = siemens / (1 - share)
            if np.max((np.diag(impedance) + step * column * column) / exact) - 1 > self.drop:
                continue
            impedance += step * np.outer(column, column)
            network.remove_link(node, other)
            dropped += 1

        # The rise is taken again from a fresh inverse because thousands of
        # rank-one updates drift.
        after = np.diag(np.linalg.inv(grounded_laplacian(network, index, ground))).copy()
        after[ground] = 1
        self.worst_rise = max(self.worst_rise, float(np.max(after / exact)) - 1)
        return dropped

    # OUTPUT
    def text(self):
        netlist, network = self.netlist, self.network
        spell = self.spelling.get
        used = {name.lower() for name, *_ in netlist.resistors} | {device.name.lower() for device in netlist.devices}
        lines = [f"* {netlist.subckt[1]} with {', '.join(self.supplies)} reduced by sickle_probe.reduce "
                 f"from {netlist.source}"]
        lines += netlist.comments
        lines.append(" ".join(netlist.subckt))
        lines += [device.line() for device in netlist.devices]
        lines += [" ".join([name, first, second, raw]) for name, first, second, _, raw in self.other_resistors]

        self.resistors_after = len(self.other_resistors)
        index = count()
        for first in sorted(network.links):
            for second in sorted(network.links[first]):
                if first < second:
                    name = fresh("Rs", index, used)
                    lines.append(f"{name} {spell(first)} {spell(second)} {1 / network.links[first][second]:.9g}")
                    self.resistors_after += 1

        index = count()
        used = {name.lower() for name, *_ in netlist.capacitors}
        for (first, second), farads in sorted(network.capacitors.items()):
            lines.append(f"{fresh('Cs', index, used)} {spell(first)} {spell(second)} {farads:.9g}")
        self.capacitors_after = len(network.capacitors)
        self.capacitance_after = sum(network.capacitors.values())
        lines.append(" ".join(netlist.ends))
        return "\n".join(lines) + "\n"

    def summary(self):
        return "\n".join([
            f"resistors: {len(self.netlist.resistors)} before, {self.resistors_after} after",
            f"nodes eliminated: {self.eliminated}",
            f"links dropped: {self.dropped}, largest rise of a node's resistance to its pin "
            f"{100 * self.worst_rise:.3f} % (limit {100 * self.drop:g} %)",
            f"bulk terminals tied: {self.tied[0]} to their own source, {self.tied[1]} to the pin",
            f"capacitors: {len(self.netlist.capacitors)} before, {self.capacitors_after} after",
            f"capacitance: {self.capacitance_before * 1e15:.4f} fF before, "
            f"{self.capacitance_after * 1e15:.4f} fF after, "
            f"{self.network.shorted * 1e15:.4f} fF shorted onto one node and dropped",
        ])


def grounded_laplacian(network, index, ground):
    """Nodal conductance matrix of the nodes in index, with the pin's row and column replaced by ground."""
    size = len(index)
    conductance = np.zeros((size, size))
    for node, row in index.items():
        for other, siemens in network.links[node].items():
            conductance[row, index[other]] = siemens
    laplacian = np.diag(conductance.sum(axis=1)) - conductance
    laplacian[ground, :] = 0
    laplacian[:, ground] = 0
    laplacian[ground, ground] = 1
    return laplacian


def fresh(prefix, index, used):
    while True:
        name = f"{prefix}{next(index)}"
        if name.lower() not in used:
            return name


def reduce_text(text, source="netlist", supplies=DEFAULT_SUPPLIES, paths=DEFAULT_PATHS, drop=DEFAULT_DROP,
                bulk_to=BULK_TARGETS[0]):
    reduction = Reduction(Netlist(text, source), supplies, paths, drop, bulk_to).run()
    return reduction.text(), reduction


def check_reduction(source_text, reduced_text, supplies=DEFAULT_SUPPLIES, shorted_farads=0.0):
    """Holds a reduced netlist to its source: every device, every other net's resistor and the capacitance."""
    before, after = Netlist(source_text, "full"), Netlist(reduced_text, "reduced")
    if [word.lower() for word in after.subckt] != [word.lower() for word in before.subckt]:
        raise ReduceError("the reduced .subckt line differs from the full one")
    if len(after.devices) != len(before.devices):
        raise ReduceError(f"{len(before.devices)} devices in the full netlist, {len(after.devices)} reduced")
    for old, new in zip(before.devices, after.devices):
        if (new.name, new.model, new.params) != (old.name, old.model, old.params):
            raise ReduceError(f"device {old.name} changed in the reduction")
        for position, (old_node, new_node) in enumerate(zip(old.nodes, new.nodes)):
            if position != old.bulk and old_node.lower() != new_node.lower():
                raise ReduceError(f"device {old.name} moved from {old_node} to {new_node}")
    reduced_resistors = {name.lower(): (first.lower(), second.lower(), ohms)
                         for name, first, second, ohms, _ in after.resistors}
    for name, first, second, ohms, _ in before.resistors:
        if net_of(first, supplies) and net_of(first, supplies) == net_of(second, supplies):
            continue
        if reduced_resistors.get(name.lower()) != (first.lower(), second.lower(), ohms):
            raise ReduceError(f"resistor {name} of a kept net is missing or changed")
    full = sum(farads for *_, farads in before.capacitors)
    reduced = sum(farads for *_, farads in after.capacitors) + shorted_farads
    if abs(full - reduced) > 1e-6 * full:
        raise ReduceError(f"capacitance {full * 1e15:.4f} fF in the full netlist, {reduced * 1e15:.4f} fF reduced")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sickle_probe.reduce",
                                     description="Reduce the supply nets of an extracted subcircuit.")
    parser.add_argument("input", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--supply", action="append", help="net to reduce, repeated (VIN and VSS if none)")
    parser.add_argument("--path", action="append", help="net whose devices' supply terminals keep every link "
                                                        "(VOUT if none)")
    parser.add_argument("--drop", type=float, default=DEFAULT_DROP,
                        help="largest fractional rise of a node's resistance to its supply pin that dropped links "
                             "may cause")
    parser.add_argument("--bulk-to", choices=BULK_TARGETS, default=BULK_TARGETS[0],
                        help="where a bulk on a supply net is tied (its device's own source on that net if any, "
                             "else the pin)")
    options = parser.parse_args(argv)
    try:
        if not options.input.is_file():
            raise ReduceError(f"no input netlist {options.input}")
        text, reduction = reduce_text(options.input.read_text(), str(options.input),
                                      options.supply or DEFAULT_SUPPLIES, options.path or DEFAULT_PATHS, options.drop,
                                      options.bulk_to)
        check_reduction(options.input.read_text(), text, options.supply or DEFAULT_SUPPLIES,
                        reduction.network.shorted)
    except ReduceError as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    print(reduction.summary())
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
