import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# cell name, pcell, parameters
variants = [
    ("npn_nx2", "npn13G2", {"Nx": 2}),
    ("cmim_16p3", "cmim", {"w": "16.3u", "l": "16.3u"}),
    ("cmim_6p0", "cmim", {"w": "6u", "l": "6u"}),
    ("cmim_36p5", "cmim", {"w": "36.5u", "l": "36.5u"}),
    ("cmim_18p0", "cmim", {"w": "18u", "l": "18u"}),
    ("cmim_13p0", "cmim", {"w": "13u", "l": "13u"}),
    ("rppd_7p5", "rppd", {"w": "0.5u", "l": "7.5u", "b": 0}),
    ("rppd_9p4", "rppd", {"w": "0.5u", "l": "9.4u", "b": 0}),
    ("rppd_40", "rppd", {"w": "0.5u", "l": "40u", "b": 0}),
    ("svaricap", "SVaricap", {"w": "9.74u", "l": "0.8u", "Nx": 10}),
]

tail_variants = [
    ("npn_nx5", "npn13G2", {"Nx": 5}),
    ("cmim_73p0", "cmim", {"w": "73u", "l": "73u"}),
    ("cmim_57p7", "cmim", {"w": "57.7u", "l": "57.7u"}),
    ("cmim_9p0", "cmim", {"w": "9u", "l": "9u"}),
    ("rppd_ballast", "rppd", {"w": "47u", "l": "3.21u", "b": 0}),
    ("rppd_filter", "rppd", {"w": "11.5u", "l": "0.5u", "b": 0}),
]

cml_buf_variants = [
    ("npn_nx1", "npn13G2", {"Nx": 1}),
    ("npn_nx10", "npn13G2", {"Nx": 10}),
    ("cmim_3p1", "cmim", {"w": "3.1u", "l": "3.1u"}),
    ("rppd_38p6", "rppd", {"w": "0.5u", "l": "38.6u", "b": 0}),
    ("rppd_w2_4p36", "rppd", {"w": "2u", "l": "4.36u", "b": 0}),
]

blocks = {"vco_core": variants, "tail_rid": tail_variants, "cml_buf": cml_buf_variants}


def cmim_side(um):
    return "cmim_" + ("%g" % um).replace(".", "p")


def write(name, pcell, params, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    library = db.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration(pcell)
    values = [params.get(p.name, p.default) for p in declaration.get_parameters()]
    variant = layout.add_pcell_variant(library, declaration.id(), values)
    top.insert(db.CellInstArray(variant, db.Trans()))
    layout.flatten(top.cell_index(), -1, True)
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    box = top.bbox()
    print("%s %.3f x %.3f um" % (path, box.width() * layout.dbu, box.height() * layout.dbu))


def main():
    arguments = sys.argv[1:]
    block = "vco_core"
    if "--block" in arguments:
        at = arguments.index("--block")
        block = arguments[at + 1]
        del arguments[at:at + 2]
    if block not in blocks:
        sys.exit("pcells: no variants for block %s" % block)
    folder = arguments[0] if arguments else "build/layout"
    os.makedirs(folder, exist_ok=True)
    extra = []
    # the trim cap side is a parameter of the drawing script
    for side in arguments[1:]:
        value = float(side)
        extra.append((cmim_side(value), "cmim", {"w": "%gu" % value, "l": "%gu" % value}))
    for name, pcell, params in blocks[block] + extra:
        write(name, pcell, params, folder)


if __name__ == "__main__":
    main()
