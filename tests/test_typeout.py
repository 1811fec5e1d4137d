import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "xschem"))

import typeout  # noqa: E402


def test_committed_schematics_are_the_typed_out_ones():
    for cell in typeout.CELLS:
        with open(os.path.join(typeout.FOLDER, cell + ".sch")) as handle:
            assert handle.read() == typeout.schematic(cell), f"{cell}.sch differs from its table: run xschem/typeout.py"
