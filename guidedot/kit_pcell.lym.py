# Run inside KLayout (klayout -zz -rd pcell=NAME -rd params=K=V,... -rd name=CELL -rd out=FILE -r THIS):
# places one of the kit's PCells (library SG13_dev) and writes it, unmodified, as static cell CELL.
import pya

values = {}
for kv in filter(None, params.split(",")):
    k, v = kv.split("=")
    values[k] = int(v) if v.isdigit() else v
ly = pya.Layout()
ly.technology_name = "sg13g2"
variant = ly.create_cell(pcell, "SG13_dev", values)
static = ly.cell(ly.convert_cell_to_static(variant.cell_index()))
static.name = name
ly.delete_cell(variant.cell_index())
ly.write(out)
