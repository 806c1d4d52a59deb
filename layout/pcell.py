import json
import os
import re
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "layout" / "pcells"
KIT_SCRIPT = Path(__file__).with_name("pcell_kit.py")
GRID = 0.005


def device(kind, **params):
    """One PCell of the kit (SG13_dev) as a flat gdstk cell.

    KLayout draws it in $PYTHON_EXE, one PCell a call, and gdstk reads it back.
    Parameters are strings as the PCell takes them, for example w="24u".
    """
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise RuntimeError("PYTHON_EXE is not set; it names the Python with the klayout module")
    text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    name = re.sub(r"[^A-Za-z0-9]+", "_", f"{kind}_{text}").strip("_")
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / f"{name}.{os.getpid()}.gds"  # one file a process, as blocks build in parallel
    # The kit's PCell library writes a preprocessed copy of each module under a fixed name in
    # the temporary folder and deletes it after import, so every call gets a folder of its own
    # to keep parallel builds from deleting each other's copies.
    try:
        with tempfile.TemporaryDirectory(dir=FOLDER) as scratch:
            subprocess.run([python, str(KIT_SCRIPT), kind, name, str(path), json.dumps(params)],
                           check=True, stdout=subprocess.DEVNULL, env={**os.environ, "TMPDIR": scratch})
        cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    finally:
        path.unlink(missing_ok=True)
    if name not in cells:
        raise RuntimeError(f"{path} holds no cell {name}")
    return cells[name]


def snap(value):
    return round(value / GRID) * GRID

