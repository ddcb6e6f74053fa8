"""The drawn VCO core against the kit's latch-up rule LU.b, part by part: no
part of an NMOS active (N+ Activ outside NWell) lies more than 20 um from a
substrate tap (pSD Activ outside NWell). It reads build/gds/vco_core.gds,
which make layout draws before pytest runs."""

from pathlib import Path

import klayout.db as db

GDS = Path(__file__).resolve().parent.parent / "build" / "gds" / "vco_core.gds"
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
REACH_UM = 20.0          # LU.b's largest space from N+ Activ to a substrate tap


def _region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def test_every_nmos_active_part_lies_within_reach_of_a_substrate_tap():
    layout = db.Layout()
    layout.read(str(GDS))
    core = layout.cell("vco_core")
    assert core is not None, f"{GDS} has no cell vco_core"
    activ = _region(layout, core, ACTIV)
    psd = _region(layout, core, PSD)
    nwell = _region(layout, core, NWELL)
    nmos_active = (activ - psd) - nwell
    taps = (activ & psd) - nwell
    assert not nmos_active.is_empty() and not taps.is_empty()
    # taps grown by the reach with octagonal corners, as the kit's deck grows them
    reach = taps.sized(round(REACH_UM / layout.dbu), 2)
    far = nmos_active - reach
    places = [(p.bbox().center().x * layout.dbu, p.bbox().center().y * layout.dbu)
              for p in far.each()]
    assert not places, f"{len(places)} parts of NMOS active beyond {REACH_UM} um of a tap, at {places}"
