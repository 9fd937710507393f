import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import kit, logic
from .spice import Session

NETLIST_COPY = "cell.sp"
STEP_SCALE = 0.9534625892455922


def prepare_netlist(cell_name, settings=None):
    """The characteriser's copy of the cell's subcircuit, taken from the kit's netlist."""
    return kit.read_subckt(cell_name, settings)


@dataclass
class Bench:
    """The conditions that every run of one cell at one corner shares."""

    cell: kit.Cell
    corner: kit.Corner
    header: kit.Header
    settings: dict
    netlist: str
    run_dir: Path
    side: dict = field(default_factory=dict)
    session: Session = None
    # runs of this bench and of every bench taken through another pin from it
    count: list = field(default_factory=lambda: [0])
    # include the kit's own netlist file in place of the prepared copy (checks and playback)
    kit_netlist: bool = False
    # the input that the decks drive as data, the cell's data pin unless a bench is taken
    # through another (a scan cell's SCD or SCE)
    data_pin: str = None

    @classmethod
    def create(cls, cell_name, corner_name, run_dir, settings=None, session=None,
               kit_netlist=False):
        settings = settings or kit.load_settings()
        corner = kit.corner(corner_name, settings)
        kit.check_section(corner, settings)
        header = kit.read_header(corner, settings)
        cell = kit.read_cell(cell_name, corner, settings)
        bench = cls(cell, corner, header, settings, prepare_netlist(cell_name, settings),
                    Path(run_dir), logic.side_states(cell))
        bench.session = session
        if session is not None:
            bench.run_dir = session.run_dir
        bench.kit_netlist = kit_netlist
        bench.data_pin = cell.data_pin
        return bench

    def through(self, pin):
        """A bench that drives pin as data, the other inputs at the side states of pin. It
        shares the session and the run count, and a deck must be loaded into it."""
        return replace(self, data_pin=pin, side=logic.side_states(self.cell, pin))

    @property
    def runs(self):
        return self.count[0]

    @runs.setter
    def runs(self, value):
        self.count[0] = value

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def thresholds(self):
        return self.header.thresholds

    def ramp(self, transition):
        """Full 0-to-VDD ramp whose measured transition is the table's value."""
        lower = self.thresholds["slew_lower_threshold_pct_rise"]
        upper = self.thresholds["slew_upper_threshold_pct_rise"]
        return transition * self.thresholds["slew_derate_from_library"] / ((upper - lower) / 100)

    def step(self, family, load):
        """Largest time step: a share of the output's expected transition, above a floor."""
        simulation = self.settings["simulation"]
        expected = simulation["output_transition_ps"] * 1e-12 + simulation["output_slope"] * load
        step = max(simulation["step_floor_ps"][family] * 1e-12, simulation["step_share"] * expected)
        # the deck's event gaps are round numbers; where a gap is a whole number of steps, the
        # time sum lands 1e-22 s short of the breakpoint and ngspice stops with 'timestep too
        # small', so the step is scaled off the round grid
        return step * STEP_SCALE

    def settle_time(self, load):
        """Time for an output to settle after its input ramp ends, at a load in farads."""
        simulation = self.settings["simulation"]
        for key in ("settle_ps", "settle_ps_per_ff"):
            value = simulation.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not 0 < value < math.inf:
                raise kit.KitError(f"settings [simulation] {key} is {value!r}, not a positive "
                                   f"number")
        settle = simulation["settle_ps"] * 1e-12
        return settle + simulation["settle_ps_per_ff"] * 1e3 * load

    def tran(self, stop, step):
        return f"tran {step:.6g} {stop:.12g} 0 {step:.6g}"

    def load_params(self, loads):
        side = self.settings["simulation"]["side_load_ff"] * 1e-15
        values = {pin.name: loads.get(pin.name, side) for pin in self.cell.outputs}
        return values

    def render(self, deck, **fields):
        subckt_ports = kit.subckt_ports(self.netlist)
        side_sources = "\n".join(
            f"v_{name} {name} 0 {level * self.vdd:.6g}" for name, level in self.side.items())
        load_params = ".param " + " ".join(f"cl_{pin.name.lower()}=1f" for pin in self.cell.outputs)
        loads = "\n".join(f"c_{pin.name} {pin.name} 0 {{cl_{pin.name.lower()}}}" for pin in self.cell.outputs)
        values = dict(cell=self.cell.name, corner=self.corner.name, section=self.corner.section,
                      netlist=self.netlist_path(), temperature=self.corner.temperature,
                      reltol=self.settings["simulation"]["reltol"],
                      options=self.settings["simulation"].get("options", ""), vdd=self.vdd,
                      load_params=load_params, side_sources=side_sources,
                      ports=" ".join("0" if port == "VSS" else port for port in subckt_ports),
                      loads=loads, clock=self.cell.clock_pin,
                      data=self.data_pin or self.cell.data_pin, off=0, on=f"{self.vdd:.6g}", low=0,
                      high=f"{self.vdd:.6g}")
        values.update(fields)
        return (kit.DECKS / deck).read_text().format(**values)

    def load(self, deck, **fields):
        """Load a deck into this worker's session, with the prepared netlist beside it."""
        if not self.kit_netlist:
            (self.run_dir / NETLIST_COPY).write_text(self.netlist)
        self.session.load(deck, self.render(deck, **fields))

    def netlist_path(self):
        if self.kit_netlist:
            return str(kit.kit_path("netlist", settings=self.settings))
        return NETLIST_COPY

    def run(self, params, stop, step):
        time = self.session.run(params, self.tran(stop, step), stop=stop)
        self.runs += 1
        return time

    def vector(self, name):
        return self.session.vector(name.lower())
