# PNG of a cell's layout for the docs, made by the build into build/png/.
# $PYTHON_EXE scripts/kpy.py scripts/png.py -rd gds=IN.gds -rd png=OUT.png [-rd lyp=LAYERS.lyp] [-rd size=WxH]
# (or klayout -zz -r scripts/png.py ...: the same script in the application)
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
try:
    view.load_layer_props(lyp)  # noqa: F821
except NameError:
    view.add_missing_layers()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
try:
    w, h = (int(v) for v in size.split('x'))  # noqa: F821
except NameError:
    w, h = 800, 1000  # a cell: tall and narrow
view.save_image(png, w, h)  # noqa: F821
