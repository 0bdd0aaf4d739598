from dataclasses import dataclass, field

TERMINALS = ("D", "G", "S", "B")
KINDS = ("nmos", "pmos")
DUMMY = "D"


class CircuitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    """One unit instance: its name without the X, its kind, the sizes it takes and the net on each terminal."""
    name: str
    kind: str
    size: str
    nets: dict
    group: str = ""

    @property
    def dummy(self):
        return self.group == DUMMY


@dataclass(frozen=True)
class Instance:
    """One instance of another block, with the net on each of its ports in their order."""
    name: str
    cell: str
    nets: tuple


@dataclass
class Block:
    """A block described once, for the netlist writer and the drawing alike."""
    cell: str
    ports: tuple
    nets: tuple
    sizes: dict
    devices: list = field(default_factory=list)
    partners: dict = field(default_factory=dict)
    # the order of the units in a row, read by the drawing only
    placement: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    # the block of each instance, by the instance's name
    children: dict = field(default_factory=dict)

    def add(self, name, kind, size, drain, gate, source, bulk, group=""):
        self.devices.append(Device(name, kind, size, dict(zip(TERMINALS, (drain, gate, source, bulk))), group))

    def place(self, name, block, nets):
        """An instance of block with {port: net}, which must name every port of block once."""
        if set(nets) != set(block.ports):
            raise CircuitError(f"{self.cell}: instance {name} of {block.cell} connects {sorted(nets)}, not its ports"
                               f" {', '.join(block.ports)}")
        self.instances.append(Instance(name, block.cell, tuple(nets[port] for port in block.ports)))
        self.children[name] = block

    def flattened(self):
        """The block with every instance's devices in place of the instance, for a drawing of it whole; an inner net
        keeps its name, so two instances may not share one."""
        flat = Block(self.cell, self.ports, tuple(self.nets), dict(self.sizes), list(self.devices),
                     dict(self.partners), dict(self.placement))
        owners = {}
        for instance in self.instances:
            child = self.children[instance.name].flattened()
            ports = dict(zip(child.ports, instance.nets))
            for net in child.nets:
                if net in ports:
                    continue
                if net in flat.nets or net in owners:
                    raise CircuitError(f"{self.cell}: inner net {net} of {instance.name} is also a net of"
                                       f" {owners.get(net, self.cell)}")
                owners[net] = instance.name
            flat.nets += tuple(net for net in child.nets if net not in ports)
            for name, size in child.sizes.items():
                if flat.sizes.setdefault(name, size) != size:
                    raise CircuitError(f"{self.cell}: sizes {name} of {instance.name} differ from another"
                                       " instance's")
            for device in child.devices:
                nets = {terminal: ports.get(net, net) for terminal, net in device.nets.items()}
                flat.devices.append(Device(device.name, device.kind, device.size, nets, device.group))
            flat.partners.update(child.partners)
        return flat.check()

    def connections(self, group, sides, bulk):
        """{terminal: (net, side)} of a group for the router; the bulk must be the net of the group's ring."""
        nets = self.terminal_nets(group)
        if nets["B"] != bulk:
            raise CircuitError(f"{self.cell}: group {group} has its bulk on {nets['B']}, but the drawing ties"
                               f" it to {bulk}")
        return {terminal: (net, sides[net]) for terminal, net in nets.items() if terminal != "B"}

    def tied(self, supply, kind=None):
        """The dummies (of one kind where given), each of which must have every terminal on the supply."""
        dummies = [device for device in self.group(DUMMY) if kind in (None, device.kind)]
        for device in dummies:
            if set(device.nets.values()) != {supply}:
                raise CircuitError(f"{self.cell}: dummy {device.name} is not tied to {supply} on every terminal")
        return dummies

    def group(self, name):
        return [device for device in self.devices if device.group == name]

    def groups(self):
        return sorted({device.group for device in self.devices if device.group and not device.dummy})

    def middle(self, net):
        """Whether the net joins the two devices of one composite unit and nothing else."""
        reached = [device for device in self.devices for terminal in ("D", "S") if device.nets[terminal] == net]
        gated = any(device.nets["G"] == net for device in self.devices)
        return len(reached) == 2 and reached[0] is not reached[1] and not gated and net not in self.ports

    def terminal_nets(self, group):
        """The net on each terminal of a group, which every device of the group shares; a terminal on the middle
        net of each device's own composite unit is None."""
        members = self.group(group)
        if not members:
            raise CircuitError(f"{self.cell}: no device is in group {group}")
        nets = dict(members[0].nets)
        for terminal in nets:
            if any(device.nets[terminal] != nets[terminal] for device in members[1:]):
                if all(self.middle(device.nets[terminal]) for device in members):
                    nets[terminal] = None
                    continue
                device = next(device for device in members[1:] if device.nets[terminal] != nets[terminal])
                raise CircuitError(f"{self.cell}: {device.name} of group {group} has nets {device.nets}, not"
                                   f" the group's {members[0].nets}")
        return nets

    def check(self):
        """Refuses, naming the entry, a terminal on an undeclared net, a port that is not a net, a group without its
        partner, a repeated name, an unknown kind or size."""
        declared = set(self.nets)
        for port in self.ports:
            if port not in declared:
                raise CircuitError(f"{self.cell}: port {port} is not among the nets {', '.join(self.nets)}")
        names = set()
        for device in self.devices:
            if device.name in names:
                raise CircuitError(f"{self.cell}: device {device.name} is described twice")
            names.add(device.name)
            if device.kind not in KINDS:
                raise CircuitError(f"{self.cell}: device {device.name} is of kind {device.kind!r}, not nmos or pmos")
            if device.size not in self.sizes:
                raise CircuitError(f"{self.cell}: device {device.name} takes sizes {device.size!r}, which the"
                                   " block has not")
            if set(device.nets) != set(TERMINALS):
                raise CircuitError(f"{self.cell}: device {device.name} has terminals {sorted(device.nets)},"
                                   " not D, G, S and B")
            for terminal, net in device.nets.items():
                if net not in declared:
                    raise CircuitError(f"{self.cell}: terminal {terminal} of {device.name} is on {net}, which"
                                       " is not a declared net")
        for instance in self.instances:
            if instance.name in names:
                raise CircuitError(f"{self.cell}: {instance.name} is described twice")
            names.add(instance.name)
            for net in instance.nets:
                if net not in declared:
                    raise CircuitError(f"{self.cell}: instance {instance.name} is on {net}, which is not a"
                                       " declared net")
        groups = set(self.groups())
        for group, partner in self.partners.items():
            for name in (group, partner):
                if name not in groups:
                    raise CircuitError(f"{self.cell}: matched group {name} has no device")
            if self.partners.get(partner) != group:
                raise CircuitError(f"{self.cell}: group {group} names {partner} as its partner, but {partner}"
                                   f" does not name {group}")
        for group in groups:
            self.terminal_nets(group)
        return self
