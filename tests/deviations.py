"""Known deviations: measured results that do not meet a spec line or disagree with the hand
analysis beyond its stated factor, each with its engineering reason.

The tests require the set of failures to EQUAL this table: a new failure fails the test, and so
does a deviation that has gone away (remove it here then). Nothing here changes a limit; the
spec file stays the only source of pass marks, and `make check-spec` still reports these as FAIL.
"""

# (kind, measure, corner, view) -> reason.  kind: "spec", "analysis" (simulation vs prediction)
# or "analysis-spec" (the milestone-1 proposed sizing against the spec, by hand analysis alone).
DEVIATIONS: dict[tuple[str, str, str, str], str] = {
    ("spec", "energy", "tt", "schematic"):
        "85 fJ > 80: in precharge the xp/xn precharge re-supplies the input pair's inverted channel "
        "charge Cox W L (vcm - Vt): ~10 fJ per um2 of pair W*L (sim/latch_sweep.py energy split), "
        "while sigma^2 = 66.3/(W L) + 0.92 mV^2; 80 fJ needs W*L ~ 4.25 um2 (sigma ~4.1 mV > 4). Open.",
    ("spec", "energy", "ff", "schematic"):
        "110 fJ > 80: same cause (11 fJ/um2 at ff: lower Vt), plus ~10 fJ of lvt PMOS leakage at "
        "125 C after the decision and the losing inverter's partial switching (20 fJ vs 10 at tt). Open.",
    ("spec", "energy", "tt", "extracted"):
        "108 fJ > 100: the schematic's 85 fJ (same cause as the schematic line) plus ~5 fF of wiring "
        "on each of xp, xn, lp, ln (Magic C-only extraction), ~22 fJ. Open.",
    ("spec", "energy", "ff", "extracted"): "134 fJ > 100: schematic 110 fJ plus the same wiring. Open.",
    ("analysis", "metastability_slope", "tt", "schematic"):
        "the analysis counts only the regeneration tau; the 2..10 mV fit also holds the input-dependent "
        "integration phase. Analysis model to be extended.",
    ("analysis", "metastability_slope", "ss", "schematic"): "same as tt.",
    ("analysis", "metastability_slope", "ff", "schematic"): "same as tt.",
    ("analysis", "offset_sigma", "tt", "schematic"):
        "predicted 6.9 mV vs 3.6 measured (x1.9): the model refers the latch PMOS Vt mismatch "
        "through the phase-2 gain a_l only (most of it); the NMOS regeneration already under way "
        "when the PMOS turn on is not counted. Sweeps show the latch devices' own mismatch is "
        "negligible (L 0.15 -> 0.3 left sigma unchanged); the input pair alone gives 3.6 mV.",
    # The energy model now counts the tail-node/channel charge and the static current (it missed
    # them at milestone 1, when it predicted 69 fJ); with them the proposed 16/0.5 pair misses:
    **{("analysis-spec", "latch.energy", k, v):
       "tail-node and input-pair channel charge (~20 fJ tt, 28 fJ ff) on top of the node charges"
       for k in ("tt", "ss", "ff") for v in ("schematic", "extracted")},
    **{("analysis-spec", "latch.offset_sigma", "tt", v):
       "the corrected cross-coupled NMOS flavour (lvt, Avt 5.6 mV um) and the PMOS term referred "
       "through a_l only give 4.2 mV (the same model overpredicts the measured offset, see above)"
       for v in ("schematic", "extracted")},
}


def check(failures: set[tuple[str, str, str, str]], kinds: set[str], block_rows_view: str) -> list[str]:
    """Messages for failures not in the table and table entries (of these kinds/view) that passed."""
    known = {k for k in DEVIATIONS if k[0] in kinds and k[3] == block_rows_view}
    msgs = [f"new failure {k}" for k in sorted(failures - known)]
    msgs += [f"deviation {k} no longer fails: remove it from tests/deviations.py" for k in sorted(known - failures)]
    return msgs
