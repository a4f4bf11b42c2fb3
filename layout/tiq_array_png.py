# ==================================================================================================
# layout/tiq_array_png.py -- a picture of the drawn array's two ends
# ==================================================================================================
# docs/tiq_array_layout.png.
#   $PYTHON_EXE layout/tiq_array_png.py build/tiq_array.gds docs/tiq_array_layout.png
# Top: the left dummy and comparators 1-5; below: comparators 26-31 and the right dummy.
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SPAN = 70.0  # um of each end
gds, png = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(gds)
top = ly.cell("tiq_array")
box = top.dbbox()
picture = ly.create_cell("picture")
for n, x0 in enumerate((box.left, box.right - SPAN)):
    end = ly.clip(top.cell_index(), db.DBox(x0, box.bottom, x0 + SPAN, box.top).to_itype(ly.dbu))
    picture.insert(db.DCellInstArray(end, db.DTrans(-x0, -n * (box.height() + 3.0))))
tmp = os.path.join(tempfile.mkdtemp(), "picture.gds")
opt = db.SaveLayoutOptions()
opt.add_cell(picture.cell_index())
ly.write(tmp, opt)
view = lay.LayoutView()
view.load_layout(tmp, True)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 760)
os.remove(tmp)
print(f"{png}: {os.path.getsize(png) // 1024} KB")
