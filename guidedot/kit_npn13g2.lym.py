# Run inside KLayout (klayout -zz -rd nx=N -rd out=FILE -r THIS): places the kit's npn13G2
# PCell (library SG13_dev) and writes it, unmodified, as the static cell npn13G2_Nx<N>.
import pya

nx = int(globals().get("nx", "1"))
ly = pya.Layout()
ly.technology_name = "sg13g2"
pcell = ly.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
static = ly.cell(ly.convert_cell_to_static(pcell.cell_index()))
static.name = f"npn13G2_Nx{nx}"
ly.delete_cell(pcell.cell_index())
ly.write(out)
