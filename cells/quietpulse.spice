* quietpulse top level
.subckt quietpulse vdd vss ibias en pd pol vtune ft3 ft2 ft1 ft0 wt2 wt1 wt0 outp outn divout

Xbias vdd vss ibias en pd tail nbias vblo vbclk vbdrv run bias
Xcore tp tn tail vtune ft0 ft1 ft2 ft3 vss vco_core
Xcoil tp tn vdd coil
Xprescaler vdd vss run tp tn nbias vbclk ck prescaler
Xdivider vdd vss run ck sq divout win div32
Xformer vdd vss run sq pol wt0 wt1 wt2 nbias bbp bbn pulse_former
Xmixer tp tn vblo bbp bbn rfp rfn vss mixer
Xdriver vdd vss run rfp rfn vbdrv nbias win outp outn driver
Xdecap vdd vss decap

* Estimated wire loads. They stand in for routing until the top level is drawn,
* about 0.1 fF/um of Metal2 to Metal5 over the lengths of the floor plan.
Xwire_tp tp vss cparasitic c=25f
Xwire_tn tn vss cparasitic c=25f
Xwire_tail tail vss cparasitic c=15f
Xwire_ck ck vss cparasitic c=10f
Xwire_sq sq vss cparasitic c=15f
Xwire_bbp bbp vss cparasitic c=10f
Xwire_bbn bbn vss cparasitic c=10f
Xwire_rfp rfp vss cparasitic c=8f
Xwire_rfn rfn vss cparasitic c=8f
Xwire_outp outp vss cparasitic c=30f
Xwire_outn outn vss cparasitic c=30f
Xwire_divout divout vss cparasitic c=20f
Xwire_nbias nbias vss cparasitic c=30f
Xwire_vblo vblo vss cparasitic c=10f
Xwire_vbclk vbclk vss cparasitic c=10f
Xwire_vbdrv vbdrv vss cparasitic c=10f
Xwire_run run vss cparasitic c=20f
Xwire_win win vss cparasitic c=20f

.ends quietpulse
