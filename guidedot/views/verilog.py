"""Verilog views of a macro: the black-box stub a synthesis or place-and-route flow reads.

The ports are the macro's pins in the order of its .SUBCKT line (guidedot.rom.netlist.ports),
written from the plan, not from the CDL text: the kit LVS reads the CDL's port order against
this list (guidedot.signoff.kit.lvs_in_order). Supply pins are ports only under
USE_POWER_PINS, as in the kit's sg13g2_stdcell.v.

macro_model: the behavioural model a logic simulation reads, with the stub's ports in the stub's
order, so one instance line fits both."""
from __future__ import annotations

import math
from numbers import Real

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


# Every figure macro_model writes, in seconds: clock-to-DOUT (rising, falling DOUT), setup and hold
# of A and of CS against the rising CLK, the shortest CLK period, the least CLK high and low.
TIMING_KEYS = ("t_cq_rise", "t_cq_fall", "setup_a", "hold_a", "setup_cs", "hold_cs", "period",
               "width_high", "width_low")
# a delay, a period or a width below zero describes no circuit; setup and hold may be negative
NON_NEGATIVE = ("t_cq_rise", "t_cq_fall", "period", "width_high", "width_low")


def _checked_timing(timing: dict[str, float | None]) -> dict[str, float | None]:
    unknown = sorted(set(timing) - set(TIMING_KEYS))
    if unknown:     # a misspelt key would otherwise leave its figure unwritten without a word
        raise ValueError(f"timing: unknown key(s) {', '.join(unknown)} (keys: {', '.join(TIMING_KEYS)})")
    out = {}
    for k in TIMING_KEYS:
        if k not in timing:
            raise ValueError(f"timing: no {k} (s)")
        v = timing[k]
        if v is None:             # named and not measured: its check is left out, and the header says so
            out[k] = None
            continue
        if isinstance(v, bool) or not isinstance(v, Real) or not math.isfinite(v):
            raise ValueError(f"timing: {k} = {v!r} is not a finite number of seconds")
        if k in NON_NEGATIVE and v < 0:
            raise ValueError(f"timing: {k} = {v!r} s is negative")
        out[k] = float(v)
    return out


def _ns(v: float | None) -> str:
    return "not measured" if v is None else f"{v * 1e9:.3f}"        # the `timescale's 1 ps precision


def macro_model(p: Plan, timing: dict[str, float | None], *, source: str = "") -> str:
    """Behavioural model of the macro: its words from the content file ($readmemh, parameter
    MEMFILE), read as the circuit reads them (guidedot.bench.macro_read.expectations), and a
    specify block of the figures in `timing` (TIMING_KEYS, seconds; None: not measured, left out
    and named in the header), written as given; `source` names where they come from in the header. $setup / $hold take no negative limit: a negative
    setup or hold is written 0, which asks for more than the circuit needs, never less."""
    t = _checked_timing(timing)
    pins = ports(p)
    signal = [q for q in pins if q not in POWER]
    power = [q for q in pins if q in POWER]
    if pins != signal + power:
        raise ValueError(f"{p.name}: supply pins must close the port list ({pins})")
    outputs = [q for q in signal if q.startswith("DOUT")]
    inputs = [q for q in signal if q not in outputs]
    address = [f"A{k}" for k in range(p.addr_bits)]
    if inputs != ["CLK", "CS", *address] or outputs != [f"DOUT{b}" for b in range(p.cfg.bits)]:
        raise ValueError(f"{p.name}: the model reads CLK, CS, A0.. and drives DOUT0.., not {signal}")
    memfile = p.cfg.content.path.name
    if any(c in memfile for c in '"\\\n'):
        raise ValueError(f"{memfile!r}: a content file name a Verilog string cannot hold")
    bits, words, n = p.cfg.bits, p.cfg.words, p.addr_bits
    x = f"{{{bits}{{1'bx}}}}"
    bus = "{" + ", ".join(reversed(address)) + "}"
    clamped = [k for k in ("setup_a", "hold_a", "setup_cs", "hold_cs") if t[k] is not None and t[k] < 0]
    limit = {k: None if t[k] is None else _ns(max(t[k], 0.0)) for k in ("setup_a", "hold_a", "setup_cs", "hold_cs")}
    unmeasured = [k for k in TIMING_KEYS if t[k] is None]
    given = [f"// clock-to-DOUT {_ns(t['t_cq_rise'])} rise / {_ns(t['t_cq_fall'])} fall, period {_ns(t['period'])}, "
             f"CLK high {_ns(t['width_high'])} / low {_ns(t['width_low'])},",
             f"// A setup {_ns(t['setup_a'])} / hold {_ns(t['hold_a'])}, "
             f"CS setup {_ns(t['setup_cs'])} / hold {_ns(t['hold_cs'])} (ns)."]
    head = [
        f"// {p.name}: behavioural model of the ROM macro ({words} words of {bits} bit{'s' if bits > 1 else ''}) "
        "for logic simulation;",
        f"// written by guidedot.views.verilog.macro_model from {p.cfg.path.name}. The words are read from",
        f"// MEMFILE, default {memfile} (the content file, $readmemh format): copy it beside the simulation.",
        "// On the rising CLK A and CS are registered. CS high: DOUT takes the word at A (0 at an address",
        f"// at or beyond {words}); CS low: DOUT holds. The first edge, and the first CS-high edge after a",
        "// CS-low one, only wakes the read path's bias, which CS switches: DOUT is X after it, and X",
        "// before the first edge. A CS or an address that is not 0 or 1 gives X.",
        "// Timing: the figures given to macro_model" + (f" ({source})" if source else "")
        + ", not measured by it:",
        *given,
    ]
    if clamped:
        head.append(f"// {', '.join(clamped)} given negative: written 0 ($setup / $hold take no negative limit).")
    if unmeasured:
        head.append(f"// Not measured, so not in the specify block: {', '.join(unmeasured)}.")
    head.append("// The path delays apply when the simulator reads specify blocks (iverilog -gspecify).")
    arcs = []
    if t["t_cq_rise"] is not None and t["t_cq_fall"] is not None:
        arcs += [f"        (posedge CLK => (DOUT{b} : {bus})) = ({_ns(t['t_cq_rise'])}, {_ns(t['t_cq_fall'])});"
                 for b in range(bits)]
    elif (t["t_cq_rise"] is None) != (t["t_cq_fall"] is None):
        raise ValueError("timing: clock-to-DOUT needs both edges or neither")
    if limit["setup_a"] is not None:
        arcs += [f"        $setup({q}, posedge CLK, {limit['setup_a']});" for q in address]
    if limit["hold_a"] is not None:
        arcs += [f"        $hold(posedge CLK, {q}, {limit['hold_a']});" for q in address]
    if limit["setup_cs"] is not None:
        arcs.append(f"        $setup(CS, posedge CLK, {limit['setup_cs']});")
    if limit["hold_cs"] is not None:
        arcs.append(f"        $hold(posedge CLK, CS, {limit['hold_cs']});")
    if t["period"] is not None:
        arcs.append(f"        $period(posedge CLK, {_ns(t['period'])});")
    if t["width_high"] is not None:
        arcs.append(f"        $width(posedge CLK, {_ns(t['width_high'])});")
    if t["width_low"] is not None:
        arcs.append(f"        $width(negedge CLK, {_ns(t['width_low'])});")
    specify = ["    specify", *arcs, "    endspecify"] if arcs else []
    body = [
        "`timescale 1ns/1ps",
        f"module {p.name} ({', '.join(signal)}",
        "`ifdef USE_POWER_PINS",
        f"    , {', '.join(power)}",
        "`endif",
        ");",
        f'    parameter MEMFILE = "{memfile}";',
        f"    input {', '.join(inputs)};",
        f"    output {', '.join(outputs)};",
        "`ifdef USE_POWER_PINS",
        f"    inout {', '.join(power)};",
        "`endif",
        f"    reg [{bits - 1}:0] mem [0:{words - 1}];",
        f"    reg [{bits - 1}:0] dout;",
        "    reg awake;      // CS was high at the edge before: the bias is up, this edge reads",
        f"    wire [{n - 1}:0] addr = {bus};",
        "    initial begin",
        "        $readmemh(MEMFILE, mem);",
        f"        dout = {x};",
        "        awake = 1'b0;",
        "    end",
        "    always @(posedge CLK) begin",
        "        if (CS === 1'b1)",
        f"            dout <= awake !== 1'b1 ? {x} : addr < {words} ? mem[addr] : {bits}'b0;",
        "        else if (CS !== 1'b0)",
        f"            dout <= {x};    // a read that may or may not have happened",
        "        awake <= CS;",
        "    end",
        *(f"    assign DOUT{b} = dout[{b}];" for b in range(bits)),
        *specify,
        "endmodule",
        ""]
    return "\n".join(head + body)
