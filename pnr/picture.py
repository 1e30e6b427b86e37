# Picture of the routed block

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Arguments and the kit's layer colours
gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
for path in (gds, properties):
    if not os.path.isfile(path):
        sys.exit("picture: missing " + path)

# Draw every level of the hierarchy and save the whole block
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 1200)
print("picture: wrote " + png)
