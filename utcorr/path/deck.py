# ------------------------------------------------------------------
# deck.py : transistor-level deck of a mapped pipeline
# ------------------------------------------------------------------
import re
import time as clock
from dataclasses import dataclass

from utcorr import kit
from utcorr.measure.bench import SETTING, CornerModels, Deck, Setting, fill, template
from utcorr.path.timing import PathError
from utcorr.spice.session import FINAL_STEP, NgspiceError
from utcorr.spice.stimulus import Ramp, full_ramp, pulse_points

PS             = 1e-12
FIRST_EDGE_PS  = 200.0      # operating point to the first rising clock edge
SUPPLY_RAMP_PS = 20.0       # supply rise from zero at the start of every run
POINTS_PER_PS  = 2.0        # accepted time points allowed per ps of a run
PAIRS_A_LINE   = 6          # PWL time and value pairs on one deck line
LEAST_POINTS   = 20000
CORNER_S       = 1e-15      # an abort this close to a source corner is the corner's
RETRY_STEP     = 0.95       # largest step of the one rerun, as a share of the setting's
SUPPLIES       = {"VDD": "VDD", "VSS": "VSS"}
CONSTANT_NODES = {0: "VSS", 1: "VDD"}
UNSAFE         = re.compile(r"[^A-Za-z0-9_]")


@dataclass(frozen=True)
class Schedule:
    """Clock intervals and input vectors of one run, times in ps.

    vectors[0] holds from the start, and vectors[k] from the k-th rising edge plus the input
    delay. intervals[k] runs from edge k + 1 to edge k + 2, and the clock is high for the first
    half of it. The run ends window_ps after the last edge, with the clock high.
    """
    intervals_ps: tuple
    vectors:      tuple
    window_ps:    float

    def __post_init__(self):
        if len(self.vectors) != len(self.intervals_ps) + 1:
            raise PathError(f"a schedule of {len(self.intervals_ps) + 1} edges needs as many "
                            f"input vectors, not {len(self.vectors)}")
        if any(not interval > 0 for interval in self.intervals_ps) or not self.window_ps > 0:
            raise PathError(f"clock intervals {self.intervals_ps} and window {self.window_ps} "
                            f"must be positive")

    @property
    def edges_ps(self):
        edges = [FIRST_EDGE_PS]
        for interval in self.intervals_ps:
            edges.append(edges[-1] + interval)
        return edges

    @property
    def stop_ps(self):
        return self.edges_ps[-1] + self.window_ps


def _clean(name, taken, prefix):
    base = prefix + UNSAFE.sub("_", name)
    node, number = base, 1
    while node.lower() in taken:
        number += 1
        node = f"{base}_{number}"
    taken.add(node.lower())
    return node


class PathDeck:
    """The mapped netlist on the kit's extracted cells, loaded into this worker's session."""

    def __init__(self, netlist, design, corner_name, context, catalogue=None, setting=None):
        catalogue = catalogue or kit.load_catalogue()
        self.netlist = netlist
        self.design  = design
        self.setting = setting or SETTING
        cells = sorted({item.cell for item in netlist.instances.values()})
        flavours = sorted({kit.flavour_of(cell) for cell in cells})
        corners = [CornerModels(corner_name, flavour) for flavour in flavours]
        for other in corners[1:]:
            if (other.vdd, other.temp) != (corners[0].vdd, corners[0].temp):
                raise PathError(f"flavours {flavours} give different supplies or temperatures "
                                f"at {corner_name}")
        self.corner = corners[0]
        self.header = self.corner.header
        self.vdd    = self.corner.vdd
        self.clock_width = full_ramp(design.clock_slew_ps, self.header)
        self.input_width = full_ramp(design.input_slew_ps, self.header)

        # nodes and instance names
        taken = {"vdd", "vss", "0"}
        self.nodes = {}
        for net, source in netlist.driver.items():
            if source[0] == "constant":
                self.nodes[net] = CONSTANT_NODES[source[1]]
            else:
                self.nodes[net] = _clean(net, taken, "n_")
        names = set()
        lines = []
        for item in netlist.instances.values():
            ports = []
            for port in kit.subckt_ports(item.cell):
                if port in SUPPLIES:
                    ports.append(SUPPLIES[port])
                elif port in item.pins:
                    ports.append(self.nodes[item.pins[port]])
                else:
                    raise PathError(f"instance {item.name}: subcircuit port {port} of "
                                    f"{item.cell} is neither a supply nor a connected pin")
            lines.append(f"{_clean(item.name, names, 'x')} {' '.join(ports)} {item.cell}")

        # sources and loads
        self.sources = {}
        for port, prefix in [(netlist.clock, "vclk_")] + [(port, "vin_")
                                                           for port in netlist.inputs]:
            self.sources[port] = (_clean(port, names, prefix), self.nodes[netlist.ports[port]])
        loads = [f"{_clean(port, names, 'cload_')} {self.nodes[netlist.ports[port]]} 0 "
                 f"{design.loads_ff[port]:g}f" for port in netlist.outputs]

        # probes
        probed = [netlist.ports[netlist.clock]]
        for name in netlist.registers:
            item = netlist.instances[name]
            cell = catalogue.cell(item.cell)
            probed += [item.pins[arc["pin"]] for arc in cell.arcs] + \
                      [item.pins[pin] for pin in cell.outputs]
        self.probes = [self.nodes[net].lower() for net in dict.fromkeys(probed)]

        self.cuts = [kit.write_cut(cell, context.run_dir) for cell in cells]
        self.fields = {
            "model_file":    self.corner.model,
            "cell_netlists": "\n".join(f".include {cut}" for cut in self.cuts),
            "temp":          self.corner.temp,
            "options":       self.setting.options,
            "vdd":           self.vdd,
            "supply_ramp":   f"{SUPPLY_RAMP_PS:g}p",
            "instances":     "\n".join(lines),
            "loads":         "\n".join(loads),
            "probes":        " ".join(f"v({probe})" for probe in self.probes),
        }
        self.included = [self.corner.model, *self.cuts, kit.osdi_library()]
        self.name     = f"path_{design.name}_{corner_name}_{self.setting.name}"
        self.run_dir  = context.run_dir
        self.runs     = 0
        self.retries  = 0
        self.seconds  = 0.0

    def node(self, net):
        return self.nodes[net].lower()

    # stimulus
    def ramps(self, schedule):
        """Starting level and signed unit ramps of the clock and of every primary input."""
        edges = schedule.edges_ps
        stop = schedule.stop_ps
        if edges[0] - self.clock_width / 2 <= 0:
            raise PathError("the first clock ramp starts before time zero")
        clock_ramps = []
        for index, edge in enumerate(edges):
            clock_ramps.append((Ramp(edge * PS, self.clock_width * PS), 1.0))
            if index < len(schedule.intervals_ps):
                interval = schedule.intervals_ps[index]
                if interval / 2 < self.clock_width:
                    raise PathError(f"a clock interval of {interval:g} ps is shorter than two "
                                    f"clock ramps of {self.clock_width:g} ps")
                clock_ramps.append((Ramp((edge + interval / 2) * PS, self.clock_width * PS),
                                    -1.0))
        signals = {self.netlist.clock: (0, clock_ramps)}

        for port in self.netlist.inputs:
            terms = []
            for index in range(1, len(schedule.vectors)):
                before, after = schedule.vectors[index - 1][port], schedule.vectors[index][port]
                if after == before:
                    continue
                middle = edges[index - 1] + self.design.input_delay_ps
                following = edges[index] if index < len(edges) else stop
                if middle - self.input_width / 2 < edges[index - 1] + self.clock_width / 2 \
                        or middle + self.input_width / 2 > following - self.clock_width / 2:
                    raise PathError(f"input {port} changes at {middle:g} ps, inside a clock "
                                    f"ramp of the edges at {edges[index - 1]:g} and "
                                    f"{following:g} ps")
                terms.append((Ramp(middle * PS, self.input_width * PS), after - before))
            signals[port] = (schedule.vectors[0][port], terms)
        return signals

    def signals(self, schedule):
        """Whole PWL waveform of the clock and of every primary input."""
        stop = schedule.stop_ps * PS
        return {port: [(time, (first + share) * self.vdd)
                       for time, share in pulse_points(terms, 0.0, 1.0, stop)]
                for port, (first, terms) in self.ramps(schedule).items()}

    def text(self, schedule):
        """The deck of one run, its sources written out whole.

        The waves go into the deck rather than through alter, because libngspice cuts a command
        near 1000 characters and a pattern's clock needs several times that.
        """
        lines = []
        for port, points in self.signals(schedule).items():
            name, node = self.sources[port]
            pairs = [f"{time:.6e} {value:.6e}" for time, value in points]
            rows = [" ".join(pairs[index:index + PAIRS_A_LINE])
                    for index in range(0, len(pairs), PAIRS_A_LINE)]
            lines.append(f"{name} {node} 0 PWL({rows[0]}")
            lines += [f"+ {row}" for row in rows[1:]]
            lines[-1] += ")"
        return fill(template("path.sp"), dict(self.fields, sources="\n".join(lines)))

    def deck(self, schedule, setting=None):
        return Deck(self.name, self.text(schedule), self.included, self.run_dir,
                    setting or self.setting)

    def retry_setting(self):
        step = self.setting.step_ps * RETRY_STEP
        return Setting(f"{self.setting.name}_{step:g}ps", self.setting.solver, step,
                       self.setting.trtol, self.setting.timeline)

    def key(self, schedule, extra=""):
        return self.deck(schedule).key(f"stop {schedule.stop_ps * PS:.6e} step "
                                       f"{self.setting.step} {extra}")

    def run(self, schedule, params=None):
        """Time and probed node voltages of one run; a run cut by its point count raises.

        Some 15 ns into a run, a step can land one rounding short of a source corner, shrink to
        2.5e-24 s and abort, at a 2 ps step and not at 1.9 or 2.1 ps. Such a run is run once
        more with a largest step 5% shorter. An abort anywhere else raises.
        """
        allowed = max(LEAST_POINTS, round(POINTS_PER_PS * schedule.stop_ps))
        started = clock.perf_counter()
        try:
            waves, halted = self._tran(schedule, params, allowed, self.setting)
        except NgspiceError as error:
            if not self._at_corner(error, schedule):
                raise
            self.retries += 1
            waves, halted = self._tran(schedule, params, allowed, self.retry_setting())
        self.seconds += clock.perf_counter() - started
        self.runs += 1
        if halted:
            raise PathError(f"run {params or {}} was cut at {allowed} time points before "
                            f"{schedule.stop_ps:g} ps")
        return waves

    def _tran(self, schedule, params, allowed, setting):
        return self.deck(schedule, setting).tran({}, schedule.stop_ps * PS, self.probes,
                                                 params, max_points=allowed)

    def _at_corner(self, error, schedule):
        found = [FINAL_STEP.search(line) for line in error.messages]
        times = [float(match.group(1)) for match in found if match]
        if len(times) != 1:
            return False
        corners = [time for points in self.signals(schedule).values() for time, _ in points]
        return any(abs(times[0] - corner) <= CORNER_S for corner in corners)
