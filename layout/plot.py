# Writes doc/plots/dco_fine_layout.png, the left end of build/gds/dco_fine.gds in the kit's layer colours
import glob
import os

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout("build/gds/dco_fine.gds", "sg13g2")
view.load_layer_props(glob.glob(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "*.lyp"))[0])
view.max_hier()
# the va and fine_out spines and the first nine legs of the 150.6 um long block
box = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(db.DBox(box.left, box.bottom, box.left + 22, box.top))
view.save_image("doc/plots/dco_fine_layout.png", 960, 560)
