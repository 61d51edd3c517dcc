# KLayout batch script (klayout -b -r lef_vs_gds.py -rd lef=... -rd tlef=... -rd gds=... -rd cell=... -rd out=...)
# Reads the macro LEF with KLayout's LEF reader (after the sky130 technology LEF) and the GDS,
# and writes JSON: per view, the pin name -> [layer, [x0, y0, x1, y1]] list and the cell size.
import json
import pya

PIN_DT = 16   # GDS pin purpose (datatype) of the sky130 metal layers
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}


def lef_view():
    ly = pya.Layout()
    opt = pya.LoadLayoutOptions()
    opt.lefdef_config.lef_files = [tlef]      # technology LEF: layers, sites, vias
    ly.read(lef, opt)
    c = ly.cell(cell)
    if c is None:
        raise RuntimeError(f"LEF {lef}: no MACRO {cell}")
    pins, obs = {}, 0
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        name = info.name or ""
        if name.endswith(".OBS"):
            obs += c.shapes(li).size()
        if not name.endswith(".PIN"):
            continue
        layer = name[:-4]
        boxes = [s.dbbox() for s in c.shapes(li).each() if not s.is_text()]
        lab = ly.find_layer(pya.LayerInfo(layer + ".LABEL"))
        texts = [] if lab is None else [s for s in c.shapes(lab).each() if s.is_text()]
        for t in texts:
            p = t.dtext.trans.disp
            hit = [b for b in boxes if b.contains(pya.DPoint(p.x, p.y))]
            if hit:
                b = hit[0]
                pins.setdefault(t.text_string, []).append([layer, [b.left, b.bottom, b.right, b.top]])
    bb = c.dbbox()
    return {"pins": pins, "size": [bb.width(), bb.height()], "obs_shapes": obs}


def gds_view():
    ly = pya.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        raise RuntimeError(f"GDS {gds}: no cell {cell}")
    pins = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != PIN_DT or info.layer not in METALS:
            continue
        it = c.begin_shapes_rec(li)
        boxes, texts = [], []
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                texts.append((s.text_string, it.trans() * s.text.trans.disp))
            else:
                boxes.append(s.bbox().transformed(it.trans()))
            it.next()
        dbu = ly.dbu
        for name, p in texts:
            hit = [b for b in boxes if b.contains(p)]
            if hit:
                b = hit[0]
                pins.setdefault(name, []).append(
                    [METALS[info.layer], [b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu]])
    bl = ly.find_layer(235, 4)          # prBoundary
    bb = c.dbbox_per_layer(bl) if bl is not None else c.dbbox()
    return {"pins": pins, "size": [bb.width(), bb.height()]}


with open(out, "w") as f:
    json.dump({"lef": lef_view(), "gds": gds_view()}, f, indent=1)
print("LEF_VS_GDS_DONE")
