# Damaged copy for the side-band check, run as:
#   $PYTHON_EXE scripts/kpy.py tests/damage_band.py -rd gds=IN.gds -rd cell=NAME -rd out=OUT.gds
# adds a met3 square mid-row at half the spec's met3 side band (limits lef
# side_band met3) from the cell's left edge: inside the band whatever its width.
import os
import sys
import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402 (tests/spec.py)

gds, cell, out = gds, cell, out  # noqa: F821 (set by -rd)
x = float(spec.as_dict(spec.get("limits", "lef", "side_band"))["met3"]) / 2
ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
um = lambda v: round(v / ly.dbu)  # noqa: E731
top.shapes(ly.layer(70, 20)).insert(pya.Box(um(x), um(1.5), um(x + 0.30), um(1.8)))
ly.write(out)
