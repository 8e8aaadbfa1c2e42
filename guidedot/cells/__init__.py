"""Leaf cells, one module each; CELLS maps every cell name to its generator.

Every public function named gd_* in a module of this package is a leaf cell, so a new cell is
a new module (with its views/cdl/<cell>.cdl) and nothing else to register."""
import importlib
import pkgutil

CELLS = {}
for _mod in sorted(pkgutil.iter_modules(__path__), key=lambda m: m.name):
    if _mod.name.startswith("_"):   # __main__ writes the cells, it is not one
        continue
    _m = importlib.import_module(f"{__name__}.{_mod.name}")
    for _name, _f in vars(_m).items():
        if _name.startswith("gd_") and callable(_f) and getattr(_f, "__module__", None) == _m.__name__:
            CELLS[_name] = _f
