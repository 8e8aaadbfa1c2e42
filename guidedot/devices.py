"""Kit devices used as they are: the npn13G2 layout comes from the kit's own KLayout PCell
(SG13_dev), never redrawn (ihp-gdsfactory's npn13G2 had off-grid and nSDB.b errors)."""
from __future__ import annotations

import functools
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import gdsfactory as gf
import klayout.db as db

from guidedot import tech as t

CACHE = Path(__file__).resolve().parent.parent / "build" / "devices"
SCRIPT = Path(__file__).resolve().parent / "kit_npn13g2.lym.py"


def npn13g2_gds(nx: int) -> Path:
    path = CACHE / f"npn13G2_Nx{nx}.gds"
    if not path.is_file():
        CACHE.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, KLAYOUT_PATH=str(t.KLAYOUT_TECH.parent))
        tmp = path.with_name(f".{path.stem}.tmp.gds")
        subprocess.run(["klayout", "-zz", "-rd", f"nx={nx}", "-rd", f"out={tmp}", "-r", str(SCRIPT)],
                       check=True, env=env, capture_output=True)
        tmp.replace(path)
    return path


@dataclass(frozen=True)
class NpnPorts:
    """Terminal metal of one npn13G2 (um, relative to the PCell origin)."""
    bbox: tuple[float, float, float, float]      # whole PCell (its pSD)
    collector: tuple[float, float, float, float]  # Metal1, top
    base: tuple[float, float, float, float]       # Metal1, bottom
    emitter: tuple[float, float, float, float]    # Metal2 over the emitters


def npn13g2_ports(nx: int) -> NpnPorts:
    ly = db.Layout()
    ly.read(str(npn13g2_gds(nx)))
    cell = ly.top_cell()

    def boxes(layer):
        li = ly.find_layer(layer.layer, layer.datatype)
        return sorted((p.bbox().to_dtype(ly.dbu) for p in db.Region(cell.begin_shapes_rec(li)).merged().each()),
                      key=lambda b: b.bottom)

    def tup(b):
        return (b.left, b.bottom, b.right, b.top)

    m1, m2 = boxes(t.METAL1), boxes(t.METAL2)
    return NpnPorts(tup(cell.dbbox()), tup(m1[-1]), tup(m1[0]), tup(m2[0]))


@functools.cache
def npn13g2(nx: int) -> gf.Component:
    return gf.import_gds(npn13g2_gds(nx))
