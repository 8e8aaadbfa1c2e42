"""Kit devices used as they are: npn13G2 and the Schottky diode come from the kit's own
KLayout PCells (SG13_dev), never redrawn (ihp-gdsfactory's npn13G2 had off-grid and nSDB.b
errors)."""
from __future__ import annotations

import functools
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import gdsfactory as gf
import klayout.db as db

from guidedot import tech as t
from guidedot.cache import BUILD, once

SCRIPT = Path(__file__).resolve().parent / "kit_pcell.lym.py"


def kit_pcell_gds(pcell: str, name: str, params: str = "") -> Path:
    """GDS of the kit PCell `pcell` with `params` ("K=V,..."), as the static cell `name`."""
    env = dict(os.environ, KLAYOUT_PATH=str(t.KLAYOUT_TECH.parent))

    def make(tmp: Path) -> None:
        args = [f"pcell={pcell}", f"params={params}", f"name={name}", f"out={tmp}"]
        subprocess.run(["klayout", "-zz", *(x for a in args for x in ("-rd", a)), "-r", str(SCRIPT)],
                       check=True, env=env, capture_output=True)

    return once(BUILD / "devices" / f"{name}.gds", make)


def npn13g2_gds(nx: int) -> Path:
    return kit_pcell_gds("npn13G2", f"npn13G2_Nx{nx}", f"Nx={nx}")


SCHOTTKY = "schottky_nbl1_w1l0p3"   # the PCell's default: w = 1.0 um, l = 0.3 um


@functools.cache
def schottky() -> gf.Component:
    return gf.import_gds(kit_pcell_gds("schottky", SCHOTTKY))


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
