import json
import os
import sys
from pathlib import Path

import klayout.db as db

# Runs under $PYTHON_EXE, whose klayout module carries the kit's PCell library.
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main(kind, name, out, params):
    library = db.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration(kind) if library else None
    if declaration is None:
        sys.exit(f"pcell_kit: no PCell {kind!r} in SG13_dev")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = set(params) - known
    if unknown:
        sys.exit(f"pcell_kit: {kind} has no parameter {', '.join(sorted(unknown))}")

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(kind, "SG13_dev", params)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"pcell_kit: {kind} {params} drew nothing")
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(out, options)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], json.loads(sys.argv[4]))
