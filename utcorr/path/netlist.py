# ------------------------------------------------------------------
# netlist.py : mapped netlist and its zero-delay evaluation
# ------------------------------------------------------------------
import itertools
import json
from dataclasses import dataclass
from pathlib import Path

from utcorr import kit
from utcorr.path.timing import PathError

CONSTANTS  = {"0": 0, "1": 1}
CONSTANT_NETS = {0: "1'b0", 1: "1'b1"}
DIRECTIONS = ("input", "output")


@dataclass(frozen=True)
class Instance:
    name:  str
    cell:  str
    pins:  dict      # pin -> net
    kind:  str       # register or gate


@dataclass(frozen=True)
class Netlist:
    top:       str
    source:    str
    clock:     str         # clock port, which is also its net
    inputs:    tuple       # data input ports, clock excluded
    outputs:   tuple       # output ports
    ports:     dict        # port -> net
    instances: dict        # name -> Instance, in netlist order
    driver:    dict        # net -> (instance, pin), ("port", name) or ("constant", value)
    sinks:     dict        # net -> [(instance, pin)]

    @property
    def registers(self):
        return [name for name, item in self.instances.items() if item.kind == "register"]

    @property
    def gates(self):
        return [name for name, item in self.instances.items() if item.kind == "gate"]

    def net(self, pin):
        """Net of an instance/PIN name as OpenSTA prints it."""
        if "/" not in pin:
            raise PathError(f"{pin!r} is not an instance/pin name")
        name, port = pin.rsplit("/", 1)
        if name not in self.instances:
            raise PathError(f"pin {pin}: no instance {name} in {self.source}")
        if port not in self.instances[name].pins:
            raise PathError(f"pin {pin}: {self.instances[name].cell} has no pin {port}")
        return self.instances[name].pins[port]


# ------------------------------------------------------------------
# Yosys JSON
# ------------------------------------------------------------------

def _load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as failure:
        raise PathError(f"netlist {path} cannot be read ({failure.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as failure:
        raise PathError(f"netlist {path} is not valid JSON ({failure})") from None
    if not isinstance(data, dict) or not isinstance(data.get("modules"), dict):
        raise PathError(f"netlist {path} holds no Yosys modules table")
    return data["modules"]


def _bit_names(module, where):
    """One name for each bit: its port, else a public net name, else the first hidden one."""
    ranked = {}
    for rank, table in ((0, "ports"), (1, "netnames")):
        items = module.get(table)
        if not isinstance(items, dict):
            raise PathError(f"{where}: {table} is not a table")
        for name, item in items.items():
            bits = item.get("bits") if isinstance(item, dict) else None
            if not isinstance(bits, list) or not bits:
                raise PathError(f"{where}: {table} entry {name} has no bits")
            order = rank + (rank == 1 and bool(item.get("hide_name", 0)))
            for index, bit in enumerate(bits):
                if isinstance(bit, str):
                    continue
                label = name if len(bits) == 1 else f"{name}[{index}]"
                if bit not in ranked or order < ranked[bit][0]:
                    ranked[bit] = (order, label)
    return {bit: label for bit, (_, label) in ranked.items()}


def _connection(value, names, where):
    if not isinstance(value, list) or len(value) != 1:
        raise PathError(f"{where} is connected to {value!r}, not to one bit")
    bit = value[0]
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise PathError(f"{where} is tied to constant {bit!r}; only 0 and 1 are supported")
        return CONSTANT_NETS[CONSTANTS[bit]]
    if isinstance(bit, bool) or not isinstance(bit, int):
        raise PathError(f"{where} is connected to {bit!r}, which is not a net")
    return names.get(bit, f"${bit}")


def read_netlist(path, design, catalogue=None):
    """The design's top module from a Yosys write_json netlist, checked against the catalogue."""
    catalogue = catalogue or kit.load_catalogue()
    modules = _load(path)
    where = f"netlist {path}"
    if design.top not in modules:
        raise PathError(f"{where} has no module {design.top} (it holds {sorted(modules)})")
    module = modules[design.top]
    where = f"{where}, module {design.top}"
    if not isinstance(module, dict) or not isinstance(module.get("cells"), dict):
        raise PathError(f"{where} has no cells table")
    names = _bit_names(module, where)

    # ports
    ports, inputs, outputs, driver, sinks = {}, [], [], {}, {}
    for name, item in module["ports"].items():
        direction = item.get("direction")
        if direction not in DIRECTIONS:
            raise PathError(f"{where}: port {name} has direction {direction!r}")
        for index in range(len(item["bits"])):
            label = name if len(item["bits"]) == 1 else f"{name}[{index}]"
            net = _connection([item["bits"][index]], names, f"{where}: port {label}")
            ports[label] = net
            if direction == "input":
                inputs.append(label)
                driver[net] = ("port", label)
            else:
                outputs.append(label)
                sinks.setdefault(net, []).append(("port", label))
    if design.clock not in inputs:
        raise PathError(f"{where}: clock {design.clock} is not an input port")
    if set(outputs) != set(design.loads_ff):
        raise PathError(f"{where}: output ports {sorted(outputs)} differ from the design's loaded "
                        f"outputs {sorted(design.loads_ff)}")
    for value, net in CONSTANT_NETS.items():
        driver[net] = ("constant", value)

    # instances
    instances = {}
    built = {cell.name: cell for cell in catalogue.built()}
    for name, item in module["cells"].items():
        place = f"{where}: instance {name}"
        cell_name = item.get("type") if isinstance(item, dict) else None
        if cell_name not in built:
            raise PathError(f"{place} is of cell {cell_name}, which is not a characterised cell "
                            f"of the catalogue ({', '.join(built)})")
        cell = built[cell_name]
        connections = item.get("connections")
        if not isinstance(connections, dict) or set(connections) != set(cell.inputs + cell.outputs):
            found = sorted(connections) if isinstance(connections, dict) else connections
            raise PathError(f"{place} ({cell_name}) connects pins {found}, expected "
                            f"{sorted(cell.inputs + cell.outputs)}")
        kind = _kind(cell, place)
        pins = {}
        for pin in cell.inputs + cell.outputs:
            net = _connection(connections[pin], names, f"{place} pin {pin}")
            pins[pin] = net
            if pin in cell.outputs:
                if net in driver:
                    raise PathError(f"{place} pin {pin} drives net {net}, which "
                                    f"{_said(driver[net])} drives too")
                driver[net] = (name, pin)
            else:
                sinks.setdefault(net, []).append((name, pin))
        instances[name] = Instance(name, cell_name, pins, kind)

    # drivers
    for net, readers in sinks.items():
        if net not in driver:
            reader = readers[0]
            raise PathError(f"{where}: net {net} has no driver (read by "
                            f"{_said(reader)})")

    netlist = Netlist(design.top, str(path), design.clock,
                      tuple(port for port in inputs if port != design.clock), tuple(outputs),
                      ports, instances, driver, sinks)
    _check_registers(netlist, design, catalogue, where)
    return netlist


def _said(source):
    if source[0] == "port":
        return f"port {source[1]}"
    if source[0] == "constant":
        return f"constant {source[1]}"
    return f"{source[0]}/{source[1]}"


def _kind(cell, place):
    if cell.klass == "combinational":
        return "gate"
    if cell.klass in kit.FLIP_FLOPS and cell.ff is not None \
            and not set(cell.ff) & set(kit.FF_OPTIONAL):
        return "register"
    raise PathError(f"{place} is of cell {cell.name}, class {cell.klass}, which the zero-delay "
                    f"evaluation does not model")


def _check_registers(netlist, design, catalogue, where):
    registers = netlist.registers
    if sorted(registers) != sorted(design.registers):
        raise PathError(f"{where}: registers {registers} differ from the design's "
                        f"{list(design.registers)}")
    for name in registers:
        item = netlist.instances[name]
        cell = catalogue.cell(item.cell)
        if cell.reference_edge != "rise" or cell.ff["clocked_on"].replace(" ", "") \
                != cell.reference_pin:
            raise PathError(f"{where}: register {name} ({cell.name}) is clocked on "
                            f"{cell.ff['clocked_on']!r}; only rising-edge registers are timed")
        if item.pins[cell.reference_pin] != netlist.ports[design.clock]:
            raise PathError(f"{where}: register {name} pin {cell.reference_pin} is on net "
                            f"{item.pins[cell.reference_pin]}, not on the clock "
                            f"{design.clock}")
    clock_net = netlist.ports[design.clock]
    for instance, pin in netlist.sinks.get(clock_net, []):
        if instance == "port" or netlist.instances[instance].kind != "register":
            raise PathError(f"{where}: clock {design.clock} reaches {instance}/{pin}, which is "
                            f"not a register clock pin")


# ------------------------------------------------------------------
# Zero-delay evaluation
# ------------------------------------------------------------------

class Logic:
    """Cycle by cycle values of a netlist in 0, 1 and None (unknown)."""

    def __init__(self, netlist, catalogue=None):
        catalogue = catalogue or kit.load_catalogue()
        self.netlist = netlist
        self.cells = {item.cell: catalogue.cell(item.cell)
                      for item in netlist.instances.values()}
        self.functions = {}
        for name, cell in self.cells.items():
            if cell.klass == "combinational":
                self.functions[name] = {pin: kit.Function(cell.function[pin], cell.inputs,
                                                          f"{name} {pin}")
                                        for pin in cell.outputs}
            else:
                state = cell.ff["state"]
                self.functions[name] = {pin: kit.Function(cell.function[pin], state,
                                                          f"{name} {pin}")
                                        for pin in cell.outputs}
                self.functions[name]["next"] = kit.Function(cell.ff["next_state"], cell.inputs,
                                                            f"{name} next_state")
        self.registers = netlist.registers
        self.order = self._order()

    def _order(self):
        netlist = self.netlist
        known = {net for net, source in netlist.driver.items()
                 if source[0] in ("port", "constant")
                 or netlist.instances[source[0]].kind == "register"}
        waiting = list(netlist.gates)
        order = []
        while waiting:
            ready = [name for name in waiting
                     if all(netlist.instances[name].pins[pin] in known
                            for pin in self.cells[netlist.instances[name].cell].inputs)]
            if not ready:
                raise PathError(f"netlist {netlist.source}: gates {waiting} form a "
                                f"combinational loop")
            for name in ready:
                waiting.remove(name)
                order.append(name)
                cell = self.cells[netlist.instances[name].cell]
                known.update(netlist.instances[name].pins[pin] for pin in cell.outputs)
        return order

    @staticmethod
    def _apply(function, levels):
        unknown = [pin for pin, value in levels.items() if value is None]
        if not unknown:
            return function.value(levels)
        results = set()
        for values in itertools.product((0, 1), repeat=len(unknown)):
            results.add(function.value({**levels, **dict(zip(unknown, values))}))
            if len(results) > 1:
                return None
        return results.pop()

    def outputs(self, name, stored):
        """Output nets of a register that stores IQ = stored."""
        item = self.netlist.instances[name]
        cell = self.cells[item.cell]
        first, second = cell.ff["state"]
        levels = {first: stored, second: None if stored is None else 1 - stored}
        return {item.pins[pin]: self._apply(self.functions[item.cell][pin], levels)
                for pin in cell.outputs}

    def settle(self, state, vector):
        """Every net's value with the registers storing state and the inputs at vector."""
        netlist = self.netlist
        values = {net: source[1] for net, source in netlist.driver.items()
                  if source[0] == "constant"}
        values[netlist.ports[netlist.clock]] = 0
        for port in netlist.inputs:
            values[netlist.ports[port]] = vector[port]
        for name in self.registers:
            values.update(self.outputs(name, state[name]))
        for name in self.order:
            item = netlist.instances[name]
            cell = self.cells[item.cell]
            levels = {pin: values[item.pins[pin]] for pin in cell.inputs}
            for pin in cell.outputs:
                values[item.pins[pin]] = self._apply(self.functions[item.cell][pin], levels)
        return values

    def captured(self, values):
        """What each register stores after a rising edge with the nets at values."""
        result = {}
        for name in self.registers:
            item = self.netlist.instances[name]
            cell = self.cells[item.cell]
            levels = {pin: values[item.pins[pin]] for pin in cell.inputs}
            levels[cell.reference_pin] = 1
            result[name] = self._apply(self.functions[item.cell]["next"], levels)
        return result

    def step(self, state, vector):
        return self.captured(self.settle(state, vector))

    def run(self, state, vectors):
        """States after each edge, each edge capturing the nets of the vector before it."""
        states = []
        for vector in vectors:
            state = self.step(state, vector)
            states.append(state)
        return states

    def unknown(self):
        return {name: None for name in self.registers}

    def cone(self, net):
        """Registers and input ports that a net depends on through gates."""
        netlist = self.netlist
        found, seen, waiting = set(), set(), [net]
        while waiting:
            current = waiting.pop()
            if current in seen:
                continue
            seen.add(current)
            source = netlist.driver[current]
            if source[0] == "port":
                found.add(source[1])
            elif source[0] != "constant":
                item = netlist.instances[source[0]]
                if item.kind == "register":
                    found.add(item.name)
                else:
                    waiting.extend(item.pins[pin] for pin in self.cells[item.cell].inputs)
        return found

    def register_pin(self, name, role):
        """Net of a register's data pin (role D) or its output pin (role output)."""
        item = self.netlist.instances[name]
        cell = self.cells[item.cell]
        if role == "output":
            return item.pins[cell.output]
        data = [arc["pin"] for arc in cell.arcs]
        if len(set(data)) != 1:
            raise PathError(f"register {name} ({cell.name}) has data pins {data}, not one")
        return item.pins[data[0]]
