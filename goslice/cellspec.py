"""Cell registry: every module in goslice/cells/ is one cell, discovered here.

A cell module holds:
  CIRCUIT  hand-written SPICE subckt (the circuit, written once; also the LVS reference)
  FUNCTION {output: boolean expression over inputs} (Python syntax with ~ & | ^), or {} for no logic
  PLACE    {"n": "...", "p": "..."}: devices per gate slot, left to right ('.' = empty slot)
  ROUTES   {net: [[(col, track), ...], ...]}: li1 polylines; a polyline starting with "met1"
           is a met1 jumper with an mcon at each end
  BARS     [(col0, col1)]: poly bars joining gates col0..col1 in the gate row, contact at col0
  PLACE    tokens may end in ' to flip the first device of a diffusion run (drain on the left)
  PINS     {pin: (col, track)}
  WIDTH    (optional) width in sites for cells without devices
  PROBES   (optional) {net: (col, track)}: plain li1 labels naming internal nets in the extracted netlist
  THIN_MET1 (optional) True: met1 jumpers at minimum width with mcon landing pads at their ends (jumpers
           may then use adjacent y-tracks; their mcons still need a free track between them)
Sequential cells (flip-flops) leave FUNCTION empty and give instead:
  CLOCK    the clock pin (positive edge)
  NEXT     {output: next-state expression} over the other inputs and the outputs' present values,
           same syntax as FUNCTION (e.g. {"Q": "(DE & D) | (~DE & Q)"}); it is the Python model
  SEQUENCE [{input: bit}, ...]: input vectors, one per clock cycle (an input not named keeps its value,
           starting at 0); the expected outputs come from NEXT (see sequence_expect)
Columns are li1 tracks (x = offset + pitch*col); even columns are source/drain, odd ones gates.
"""
import importlib
import pkgutil
import re
from dataclasses import dataclass, field
from functools import lru_cache

from . import LIB, GosliceError
from .tech import MODEL2DEV, DEVICES

POWER = ("VGND", "VNB", "VPB", "VPWR")


@dataclass
class Fet:
    name: str
    d: str
    g: str
    s: str
    b: str
    dev: str
    w: float
    l: float

    @property
    def kind(self):
        return DEVICES[self.dev]["kind"]


@dataclass
class Cell:
    name: str            # short name, e.g. inv_1
    module: object
    ports: list
    fets: list
    function: dict
    place: dict = field(default_factory=dict)
    routes: dict = field(default_factory=dict)
    bars: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    width_sites: int = 0
    doc: str = ""

    @property
    def full(self):
        return f"{LIB}__{self.name}"

    @property
    def next_state(self):
        return dict(getattr(self.module, "NEXT", {}))

    @property
    def clock(self):
        return getattr(self.module, "CLOCK", None)

    @property
    def sequential(self):
        return bool(self.next_state)

    @property
    def inputs(self):
        return [p for p in self.ports if p not in POWER and p not in self.function and p not in self.outputs]

    @property
    def outputs(self):
        return ([p for p in self.ports if p in self.function] + list(getattr(self.module, "TIE_OUTPUTS", {}))
                + [p for p in self.ports if p in self.next_state])

    @property
    def circuit(self):
        return self.module.CIRCUIT


def parse_circuit(text, cellname):
    """Parse the hand-written subckt: returns (ports, fets)."""
    lines = [l.strip() for l in text.strip().splitlines() if l.strip() and not l.strip().startswith("*")]
    if not lines or not lines[0].lower().startswith(".subckt") or lines[-1].lower() != ".ends":
        raise GosliceError(f"cell {cellname}: CIRCUIT must be one .subckt ... .ends block")
    head = lines[0].split()
    if head[1] != f"{LIB}__{cellname}":
        raise GosliceError(f"cell {cellname}: subckt is named {head[1]}, expected {LIB}__{cellname}")
    ports, fets = head[2:], []
    for l in lines[1:-1]:
        t = l.split()
        if len(t) != 8 or not t[0].upper().startswith("X") or t[5] not in MODEL2DEV:
            raise GosliceError(f"cell {cellname}: cannot read device line '{l}'")
        kv = dict(re.match(r"(\w+)=([\d.]+)$", x).groups() for x in t[6:])
        fets.append(Fet(t[0][1:], t[1], t[2], t[3], t[4], MODEL2DEV[t[5]], float(kv["w"]), float(kv["l"])))
    for p in POWER:
        if p not in ports:
            raise GosliceError(f"cell {cellname}: port {p} missing")
    return ports, fets


def _load(modname):
    m = importlib.import_module(f"goslice.cells.{modname}")
    ports, fets = parse_circuit(m.CIRCUIT, modname)
    return Cell(modname, m, ports, fets, dict(getattr(m, "FUNCTION", {})),
                dict(getattr(m, "PLACE", {})), dict(getattr(m, "ROUTES", {})), list(getattr(m, "BARS", [])),
                dict(getattr(m, "PINS", {})), getattr(m, "WIDTH", 0), (m.__doc__ or "").strip())


@lru_cache(None)
def all_cells():
    from . import cells
    names = sorted(n for _, n, ispkg in pkgutil.iter_modules(cells.__path__) if not ispkg and not n.startswith("_"))
    return {n: _load(n) for n in names}


def get(name):
    short = name.split("__", 1)[1] if name.startswith(LIB + "__") else name
    cs = all_cells()
    if short not in cs:
        raise GosliceError(f"unknown cell '{name}' (known: {', '.join(cs)})")
    return cs[short]


def select(names):
    """Cells named on a command line (all when empty)."""
    return [get(n) for n in names] if names else list(all_cells().values())


def evaluate(cell, inputs):
    """Truth value of every output for a dict of input bits (the one truth table all views use)."""
    env = dict(inputs)
    return {o: (expr if isinstance(expr, int) else int(eval(expr, {}, env))) & 1
            for o, expr in cell.function.items()}


def next_state(cell, inputs, state):
    """Outputs after a clock edge, from NEXT; state values may be None (unknown): the result is None when
    it depends on an unknown."""
    out = {}
    for o, expr in cell.next_state.items():
        vals = set()
        unknown = [k for k, v in state.items() if v is None]
        for bits in ([()] if not unknown else [(0,), (1,)] if len(unknown) == 1 else
                     [tuple((i >> j) & 1 for j in range(len(unknown))) for i in range(2 ** len(unknown))]):
            env = dict(inputs, **state)
            env.update(zip(unknown, bits))
            vals.add(int(eval(expr, {}, env)) & 1)
        out[o] = vals.pop() if len(vals) == 1 else None
    return out


def sequence_expect(cell, sequence=None):
    """[(full input vector, expected outputs after that cycle's clock edge)] for a SEQUENCE (outputs start unknown)."""
    seq = sequence if sequence is not None else getattr(cell.module, "SEQUENCE", [])
    data = [p for p in cell.inputs if p != cell.clock]
    vec = {p: 0 for p in data}
    state = {o: None for o in cell.next_state}
    out = []
    for step in seq:
        vec = dict(vec, **step)
        state = next_state(cell, vec, state)
        out.append((dict(vec), dict(state)))
    return out
