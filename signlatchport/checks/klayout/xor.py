# KLayout batch script: klayout -b -r xor.py -rd a=A.gds -rd b=B.gds -rd cell=NAME -rd out=OUT.json
# XOR of two GDS files, layer by layer (every layer/datatype present in either), on the
# flattened cell; writes {"layers": {"L/D": polygons in the XOR}, "texts": [texts in one only],
# "total": sum} as JSON. An empty XOR means the two layouts are geometrically identical.
import json
import pya


def load(path):
    ly = pya.Layout()
    ly.read(path)
    c = ly.cell(cell)
    if c is None:
        raise RuntimeError(f"{path}: no cell {cell}")
    return ly, c


la, ca = load(a)
lb, cb = load(b)
infos = {(i.layer, i.datatype) for ly in (la, lb) for i in (ly.get_info(k) for k in ly.layer_indexes())}
res, texts = {}, []
for ld in sorted(infos):
    ia, ib = la.find_layer(*ld), lb.find_layer(*ld)
    ra = pya.Region(ca.begin_shapes_rec(ia)) if ia is not None else pya.Region()
    rb = pya.Region(cb.begin_shapes_rec(ib)) if ib is not None else pya.Region()
    ra.merge(); rb.merge()
    res[f"{ld[0]}/{ld[1]}"] = (ra ^ rb).count()

    def txt(c, i):
        """(text, x, y) of every text of this layer in the flattened cell (dbu)."""
        if i is None:
            return set()
        out = set()
        for it in c.begin_shapes_rec(i).each():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                out.add((t.string, t.x, t.y))
        return out
    ta, tb = txt(ca, ia), txt(cb, ib)
    texts += [f"{ld[0]}/{ld[1]} {t[0]}" for t in sorted(ta ^ tb)]
with open(out, "w") as f:
    json.dump({"layers": res, "texts": texts, "total": sum(res.values()) + len(texts)}, f)
print("XOR_DONE")
