# KLayout batch script: klayout -b -r rings.py -rd gds=... -rd cell=... -rd spec=<json> -rd out=...
# Guard-ring check on MERGED shapes (a ring drawn as one polygon with a gap is still a gap).
# spec: {"layers": {name: [layer, datatype]}, "pitch": um, "rings": [[kind, guarded], ...]}
#   kind "ptap" (tap & psdm) or "ntap" (tap & nsdm); guarded "ndiff" (diff & nsdm), "pdiff"
#   (diff & psdm) or "dnwell_diff" (diff inside dnwell).
# For each declared ring, every guarded polygon must lie
#   1. inside the hole of a closed loop of merged ring tap (tap & implant),
#   2. inside the hole of a closed loop of ring contacts (licon1 on the ring tap, under li1),
#      each grown by pitch/2: two neighbouring contacts further apart than `pitch` do not join,
#      so a gap longer than the pitch opens the loop;
# and 3. every li1 piece holding ring contacts must reach metal (an mcon on it).
# Writes JSON: per ring the counts of each failure, the guarded polygon count and the largest
# contact gap (the smallest pitch that would close the contact loop around the guarded shapes).
import json
import pya

S = json.loads(spec)
ly = pya.Layout()
ly.read(gds)
top = ly.cell(cell)
if top is None:
    raise RuntimeError(f"rings: cell {cell} not in {gds}")
dbu = ly.dbu


def region(name):
    l, d = S["layers"][name]
    li = ly.find_layer(l, d)
    r = pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


L = {n: region(n) for n in ("tap", "diff", "psdm", "nsdm", "dnwell", "licon1", "li1", "mcon")}
TAPS = {"ptap": L["tap"] & L["psdm"], "ntap": L["tap"] & L["nsdm"]}
GUARDED = {"ndiff": L["diff"] & L["nsdm"], "pdiff": L["diff"] & L["psdm"],
           "dnwell_diff": L["diff"] & L["dnwell"]}


BIG = top.bbox().enlarged(1000, 1000)
FRAME = pya.Region(BIG) - pya.Region(BIG.enlarged(-10, -10))


def outside(guarded, loop):
    """Number of guarded polygons that touch the exterior: the part of the plane outside
    `loop` that is connected to the cell's surroundings (a gap in the loop lets it in)."""
    comp = pya.Region(BIG) - loop
    exterior = comp.interacting(FRAME)
    return guarded.overlapping(exterior).count()


def grown(contacts, pitch_um):
    d = int(round(pitch_um / 2 / dbu))
    return contacts.sized(d, d, 2).merged()


out = {"cell": cell, "pitch": S["pitch"], "rings": []}
for kind, gname in S["rings"]:
    tap = TAPS[kind].merged()
    guarded = GUARDED[gname]
    ng = guarded.count()
    contacts = (L["licon1"] & tap) & L["li1"]
    # ring candidates: tap polygons whose bounding box holds a guarded shape (not device taps
    # or tap strips); their contacts' li1 must reach metal
    ring = pya.Region([p for p in tap.each_merged()
                       if not guarded.inside(pya.Region(p.bbox())).is_empty()])
    r = {"kind": kind, "guarded": gname, "n_guarded": ng, "n_contacts": contacts.count(),
         "n_tap_rings": sum(1 for p in tap.each_merged() if p.holes() > 0)}
    r["tap_open"] = outside(guarded, tap)
    r["contact_open"] = outside(guarded, grown(contacts, S["pitch"]))
    li_ring = L["li1"].interacting(contacts & ring)
    r["li_floating"] = li_ring.not_interacting(L["mcon"]).count()
    # largest contact gap: smallest pitch (0.01 um steps) that closes the loop, if one does
    lo, hi = 0.0, 5.0
    if outside(guarded, grown(contacts, hi)) > 0 or ng == 0:
        r["max_gap_um"] = None
    else:
        while hi - lo > 0.01:
            mid = (lo + hi) / 2
            if outside(guarded, grown(contacts, mid)) > 0:
                lo = mid
            else:
                hi = mid
        r["max_gap_um"] = round(hi, 3)
    out["rings"].append(r)

with open(report, "w") as f:
    json.dump(out, f, indent=1)
print("RINGS_DONE")
