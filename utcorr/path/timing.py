# ------------------------------------------------------------------
# timing.py : register-to-register paths as OpenSTA reports them
# ------------------------------------------------------------------
from dataclasses import dataclass

EDGES = ("rise", "fall")


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class PathPoint:
    pin:        str       # instance/pin, as OpenSTA names it
    edge:       str       # rise or fall at this pin
    arrival_ps: float
    slew_ps:    float

    @property
    def instance(self):
        return self.pin.rsplit("/", 1)[0]

    @property
    def port(self):
        return self.pin.rsplit("/", 1)[1]


@dataclass(frozen=True)
class SetupPath:
    """OpenSTA's worst setup path into one capturing register.

    points run from the launching register's output to the capturing register's data pin,
    input and output pin of each cell in between.
    """
    launch:          str      # launching register instance
    capture:         str      # capturing register instance
    launch_edge:     str      # clock edge at the launching register
    capture_edge:    str      # clock edge at the capturing register
    points:          tuple
    data_arrival_ps: float
    required_ps:     float
    slack_ps:        float
    setup_ps:        float    # the setup of the capturing register's check

    def __post_init__(self):
        if self.launch_edge not in EDGES or self.capture_edge not in EDGES:
            raise ValueError(f"path {self.launch} to {self.capture}: clock edges "
                             f"{self.launch_edge}, {self.capture_edge} are not rise or fall")
        if len(self.points) < 2:
            raise ValueError(f"path {self.launch} to {self.capture} has "
                             f"{len(self.points)} points, fewer than an output and a data pin")
        for point in self.points:
            if point.edge not in EDGES:
                raise ValueError(f"path {self.launch} to {self.capture}: pin {point.pin} has "
                                 f"edge {point.edge!r}")
        if self.points[0].instance != self.launch or self.points[-1].instance != self.capture:
            raise ValueError(f"path {self.launch} to {self.capture} runs from "
                             f"{self.points[0].pin} to {self.points[-1].pin}")

    @property
    def name(self):
        return f"{self.launch} to {self.capture}"

    @property
    def data_edge(self):
        return self.points[-1].edge

    def arcs(self):
        """(input point, output point) of each cell between the two registers."""
        inner = self.points[1:-1]
        if len(inner) % 2:
            raise ValueError(f"path {self.name}: pins between the registers do not pair into "
                             f"cell arcs: {[point.pin for point in inner]}")
        return [(inner[index], inner[index + 1]) for index in range(0, len(inner), 2)]
