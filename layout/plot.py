# Draws a GDS as a PNG with the kit's layer colours
# Run as: klayout -zz -r layout/plot.py -rd gds=IN.gds -rd out=OUT.png [-rd width=PIXELS] [-rd box=x0,y0,x1,y1]
import os

import pya

view = pya.LayoutView()
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.load_layout(gds, "sg13g2")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

if "box" in globals():
    area = pya.DBox(*[float(v) for v in box.split(",")])
else:
    area = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
pixels = int(globals().get("width", 900))
height = int(pixels * area.height() / area.width())
view.resize(pixels, height)
view.zoom_box(area)
view.save_image(out, pixels, height)

# Say in the picture's own text chunk what made it
import struct
import zlib

data = open(out, "rb").read()
text = b"Comment\0Drawn by layout/plot.py from " + os.path.basename(gds).encode() + b", the layout that layout/ota.py writes"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
end = 8 + 4 + 4 + 13 + 4
open(out, "wb").write(data[:end] + chunk + data[end:])
