Gate contacts past the end of the poly strap
============================================

The kit's nmos PCell leaves its gate fingers unconnected, so the layout
script joins them with a poly strap beyond the active area and puts one
contact on the strap at each finger. The first strap ended at the outer edges
of the outer fingers, so the outer contacts, 160 nm wide on 130 nm gates,
stuck out of it. The KLayout deck reported 38 Cnt.g errors (contact not
inside Activ or GatPoly) in the first DRC run of the drawn core.

Fix: the strap now runs 150 nm past the outer fingers, so every contact has
the 70 nm poly enclosure on all sides.
