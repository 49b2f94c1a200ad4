# pt_cgm device cells from the kit's PCells
# Run with the KLayout interpreter: $PYTHON_EXE layout/pt_cgm_devices.py OUT.gds 'JSON'
# where JSON maps a cell name to [pcell, {"w": ..., "l": ..., "ng": ...}].
# layout/pt_cgm.py calls it, so there is normally no need to run it by hand.

import json
import os
import sys

import klayout.db as db

# find the kit's PCell library
kit_python = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit_python, os.path.join(kit_python, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: pt_cgm_devices.py OUT.gds JSON")
    out_path, devices = sys.argv[1], json.loads(sys.argv[2])

    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        sys.exit("pt_cgm_devices: the kit library SG13_dev did not load")

    layout = db.Layout()
    layout.dbu = 0.001

    # make each device, then freeze it as a plain cell under its own name
    for name, (pcell, parameters) in devices.items():
        declaration = library.layout().pcell_declaration(pcell)
        if declaration is None:
            sys.exit(f"pt_cgm_devices: no PCell {pcell} in SG13_dev")
        variant = layout.add_pcell_variant(library, declaration.id(), parameters)
        frozen = layout.convert_cell_to_static(variant)
        layout.cell(frozen).name = name
        layout.delete_cell(variant)
        print(f"pt_cgm_devices: {name} = {pcell} {parameters}")

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(out_path, options)
    print(f"pt_cgm_devices: wrote {out_path}")


if __name__ == "__main__":
    main()
