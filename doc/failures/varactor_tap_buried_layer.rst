Buried-layer notch at the varactor taps
=======================================

When the varactors went from ten fingers of 1 um to two fingers of 5 um, the
first DRC run of the redrawn core (``signoff run signoff/vco_core.toml --only
drc,lvs,pex``) reported four NBL.a errors (nBuLay narrower than 1 um), two at
each varactor tap.

The well around a varactor and its tap is now 5.1 by 5.6 um, large enough
for the kit's deck to generate nBuLay under it (the well shrunk by 1.5 um and
grown by 0.5 um). The 1 um square ntap1 brings its own nBuLay, and the two
shapes met corner to corner with a notch under 1 um between them.

Fix: the tap is now as tall as the varactor (ntap1 of 1 by 5 um), so its
nBuLay runs along the whole side of the generated one. DRC is clean.
