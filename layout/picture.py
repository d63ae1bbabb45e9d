# run as: klayout -zz -r layout/picture.py -rd gds=build/layout/mixer_core.gds -rd out=doc/img/mixer_core.png
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821  given with -rd
view.load_layer_props(lyp)
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(out, 1200, 540)  # noqa: F821
