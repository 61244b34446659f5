# Comparator layout picture
# Writes doc/sar_comparator.png from build/layout/sar_comparator.gds.
# Run from the project root: klayout -zz -r scripts/layout_png.py
import os
import pya

GDS = "build/layout/sar_comparator.gds"
PNG = "doc/sar_comparator.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Fail on a missing layout rather than write an empty picture
if not os.path.exists(GDS):
    raise SystemExit(f"layout_png: {GDS} is missing, run make layout first")

print(f"layout_png: reading {GDS}")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()

# Save a picture about 4 pixels a 100 nm
view.save_image(PNG, 800, 800)
print(f"layout_png: wrote {PNG}")
