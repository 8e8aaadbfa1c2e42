"""The macro's CDL, written from the circuit: the plan (guidedot.rom.plan) says which leaf cell
stands where and which net each of its pins takes; the leaf cells' own CDLs are included.
Nothing is read from the layout."""
from __future__ import annotations

from guidedot.rom.plan import REF_BITS, REPLICA_COLUMN, Plan
from guidedot.tile import CDL_DIR, subckt_pins

POWER = ("VDD", "VSS", "VCC")


def ports(p: Plan) -> list[str]:
    return ["CLK", "CS", *(f"A{k}" for k in range(p.addr_bits)), *(f"DOUT{b}" for b in range(p.cfg.bits)),
            *POWER]


def bitline(g: int, k: int) -> str:
    """Bitline k of mux group g (group 0: the dummy reference group)."""
    return f"RBL{k}" if g == 0 else f"BL{4 * (g - 1) + k}"


def wordline(half: int) -> str:
    """Wordline of array half row `half` (0: the reference row, 1: its blank partner, then data)."""
    return {0: "RWL", 1: "VSS"}.get(half, f"WL{half - 2}")


def array_cell(p: Plan, half: int, g: int, k: int) -> str:
    """The bit cell at array half row `half`, group g, column k of the group."""
    if half == 0:
        on = g == 0 and REF_BITS[k]
    elif half == 1:
        on = False
    elif g == 0:
        on = k == REPLICA_COLUMN
    else:
        on = p.bit(half - 2, 4 * (g - 1) + k)
    return "gd_rombit2_via" if on else "gd_rombit2_blank"


class Netlist:
    """X instances in the order they are added; pins by name."""

    def __init__(self) -> None:
        self.lines: list[str] = []
        self.cells: set[str] = set()

    def add(self, name: str, cell: str, **nets: str) -> None:
        pins = subckt_pins(cell)
        unknown = set(nets) - set(pins)
        if unknown:
            raise ValueError(f"{cell} has no pin {sorted(unknown)}")
        self.cells.add(cell)
        self.lines.append(f"X{name} {' '.join(nets.get(q, q) for q in pins)} {cell}")


def netlist(p: Plan, cells: list[tuple[str, str, dict[str, str]]]) -> str:
    """CDL of the macro from the placed cells: (instance, leaf cell, pin -> net; pins not named
    take the net of their own name, e.g. VDD)."""
    n = Netlist()
    for inst, cell, nets in cells:
        n.add(inst, cell, **nets)
    head = [f"* {p.name}: ROM macro, {p.cfg.words} words x {p.cfg.bits} bits, written from "
            f"{p.cfg.path.name} and the leaf CDLs by guidedot.rom.macro",
            *(f'.INCLUDE "{CDL_DIR / c}.cdl"' for c in sorted(n.cells)),
            f".SUBCKT {p.name} {' '.join(ports(p))}",
            "*.PININFO " + " ".join(f"{q}:{'O' if q.startswith('DOUT') else 'B' if q in POWER else 'I'}" for q in ports(p))]
    return "\n".join([*head, *n.lines, ".ENDS"]) + "\n"
