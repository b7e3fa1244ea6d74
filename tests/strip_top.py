# Magic writes an arrangement's GDS with shapes of its own in the parent
# cell that mend implant and npc gaps between the instances.  A placed block
# has none of them (the flow merges each cell's GDS as it is), so the kit's
# deck must see the arrangement without them: keep only the instances.
# A macro's parent cell also holds its wiring: keep=L1,L2,... names the GDS
# layer numbers (every datatype) the parent keeps (its routing layers).
# klayout -b -r strip_top.py -rd inp=IN.gds -rd out=OUT.gds [-rd keep=67,68,...]
import pya

ly = pya.Layout()
ly.read(inp)  # noqa: F821
top = ly.top_cell()
try:
    keep = set(int(k) for k in keep.split(',') if k)  # noqa: F821
except NameError:
    keep = set()
removed = 0
for li in ly.layer_indexes():
    if ly.get_info(li).layer in keep:
        continue
    shapes = top.shapes(li)
    removed += shapes.size()
    shapes.clear()
ly.write(out)  # noqa: F821
print("removed %d parent shapes" % removed)
