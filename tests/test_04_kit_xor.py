"""No cell of ours equals a kit standard cell on Activ, GatPoly and Metal1."""
import pytest

from guidedot import tech as t
from guidedot.signoff.kitxor import copies, kit_signatures

from conftest import CELLS
from damage import Damaged


@pytest.fixture(scope="module")
def kit():
    return kit_signatures()


def test_no_cell_is_a_kit_cell(gds, kit):
    assert len(kit) > 50
    assert copies([gds / f"{c}.gds" for c in CELLS], kit) == []


def test_a_renamed_kit_cell_is_found(kit, tmp_path):
    """Deliberate test bug: the kit's sg13g2_nand4_1 copied and renamed gd_fake_nand4; copies() must
    name the kit cell it equals."""
    fake = Damaged(t.STDCELL_GDS, "sg13g2_nand4_1")
    fake.ly.delete_cells([c.cell_index() for c in fake.ly.top_cells() if c.name != "sg13g2_nand4_1"])
    path = fake.rename_top("gd_fake_nand4").write(tmp_path / "gd_fake_nand4.gds")
    assert copies([path], kit) == [("gd_fake_nand4", "sg13g2_nand4_1")]
