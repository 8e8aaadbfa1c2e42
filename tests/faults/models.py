"""DELIBERATE TEST BUGS in Verilog models: each takes a model's text and returns a damaged copy
for the Icarus run. Caught by: the comparison of Icarus with ngspice on the extracted netlist,
sample by sample (tests/test_43_verilog.py)."""
from __future__ import annotations

import re


def invert_input(model: str, pin: str) -> str:
    """Deliberate test bug: `pin` read inverted by the function (the lines between `// Function`
    and `specify`; the declarations untouched)."""
    head, rest = model.split("// Function", 1)
    func, tail = re.split(r"(?=^\s*specify\s*$)", rest, maxsplit=1, flags=re.M)
    out = []
    for ln in func.splitlines(keepends=True):
        if not re.match(r"\s*(input|output|inout|reg|wire)\b", ln) and not ln.lstrip().startswith("//"):
            ln = re.sub(rf"(?<![\w.]){pin}\b", f"(~{pin})", ln)
        out.append(ln)
    damaged = head + "// Function" + "".join(out) + tail
    if damaged == model:
        raise AssertionError(f"deliberate test bug: {pin} is not read by the function")
    return damaged
