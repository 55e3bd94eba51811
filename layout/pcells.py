"""Makes the core's device cells with the kit's PCells (KLayout library SG13_dev), one at a time.

Run with the kit's KLayout Python ($PYTHON_EXE): python pcells.py LIST.json OUT.gds
LIST.json is a list of {"name": cell name, "pcell": nmos|pmos|rppd|cmim|ntap1|ptap1,
"params": {PCell parameter: value}}, written by core.py from the parsed netlist. Each PCell
is made, converted to a static cell under its unique name, and all are written to one GDS
(dbu 1 nm, no context information) that core.py reads with gdstk.
"""
import json
import os
import sys


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: pcells.py LIST.json OUT.gds")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("pcells: PDK_ROOT is not set")
    kpy = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [kpy, os.path.join(kpy, "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

    cells = json.load(open(sys.argv[1]))
    ly = pya.Layout()
    ly.dbu = 0.001
    made = []
    for c in cells:
        pc = ly.create_cell(c["pcell"], "SG13_dev", c["params"])
        if pc is None:
            sys.exit(f"pcells: SG13_dev has no PCell {c['pcell']}")
        idx = ly.convert_cell_to_static(pc.cell_index())
        static = ly.cell(idx)
        static.name = c["name"]
        if static.bbox().empty():
            sys.exit(f"pcells: {c['name']} ({c['pcell']} {c['params']}) came out empty")
        made.append(idx)
    # drop the PCell variants, keep the static copies
    keep = set(made)
    for ci in list(ly.each_cell()):
        if ci.cell_index() not in keep and ci.is_top() and ci.is_proxy():
            ly.delete_cell(ci.cell_index())
    opt = pya.SaveLayoutOptions()
    opt.write_context_info = False
    opt.format = "GDS2"
    opt.clear_cells()
    for idx in made:
        opt.add_cell(idx)
    ly.write(sys.argv[2], opt)
    print(f"pcells: {len(made)} device cells written to {sys.argv[2]}")


if __name__ == "__main__":
    main()
