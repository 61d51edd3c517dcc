"""SKY130 GDS layer table: name -> (layer, datatype). Source: the kit's layer map (see TOOLCHAIN.md)."""

LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20), "dnwell": (64, 18), "pwell": (64, 44),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44), "capm2": (97, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "hvtr": (18, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "rpm": (86, 20), "urpm": (79, 20),
    "poly.res": (66, 13), "diff.res": (65, 13), "areaid.diode": (81, 23),
    "capacitor.id": (82, 64), "text": (83, 44), "prBoundary": (235, 4),
    "lvid": (81, 60),  # areaid.lvid: marks nfet_03v3_nvt (Magic nnfet = hvi + lvtn + lvid)
}

# Pin purpose (text + shape that become ports in Magic) and label purpose (internal names).
PIN_PURPOSE: dict[str, tuple[int, int]] = {
    "li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16),
    "met4": (71, 16), "met5": (72, 16), "nwell": (64, 16), "pwell": (122, 16), "poly": (66, 16),
}
LABEL_PURPOSE: dict[str, tuple[int, int]] = {k: (v[0], 5) for k, v in PIN_PURPOSE.items()}


def gds(name: str) -> tuple[int, int]:
    """(layer, datatype) of a drawing layer; raises KeyError naming the unknown layer."""
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f"unknown SKY130 layer '{name}' (known: {', '.join(sorted(LAYERS))})") from None
