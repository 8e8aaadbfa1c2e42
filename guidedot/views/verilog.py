"""Verilog views of a macro: the black-box stub a synthesis or place-and-route flow reads.

The ports are the macro's pins in the order of its .SUBCKT line (guidedot.rom.netlist.ports),
written from the plan, not from the CDL text: the kit LVS reads the CDL's port order against
this list (guidedot.signoff.kit.lvs_in_order). Supply pins are ports only under
USE_POWER_PINS, as in the kit's sg13g2_stdcell.v."""
from __future__ import annotations

from guidedot.rom.netlist import POWER, ports
from guidedot.rom.plan import Plan


def macro_stub(p: Plan) -> str:
    pins = ports(p)
    signal = [q for q in pins if q not in POWER]
    power = [q for q in pins if q in POWER]
    if pins != signal + power:
        raise ValueError(f"{p.name}: supply pins must close the port list ({pins})")
    outputs = [q for q in signal if q.startswith("DOUT")]
    inputs = [q for q in signal if q not in outputs]
    return "\n".join([
        f"// {p.name}: black box of the ROM macro ({p.cfg.words} words of {p.cfg.bits} "
        f"bit{'s' if p.cfg.bits > 1 else ''}) for synthesis",
        f"// and place and route; written by guidedot.rom.macro from {p.cfg.path.name}.",
        "(* blackbox *)",
        f"module {p.name} ({', '.join(signal)}",
        "`ifdef USE_POWER_PINS",
        f"    , {', '.join(power)}",
        "`endif",
        ");",
        f"    input {', '.join(inputs)};",
        f"    output {', '.join(outputs)};",
        "`ifdef USE_POWER_PINS",
        f"    inout {', '.join(power)};",
        "`endif",
        "endmodule",
        ""])
