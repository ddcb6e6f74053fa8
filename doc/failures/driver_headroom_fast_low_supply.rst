Driver pair out of saturation at ff_lowv_hot_wcs
================================================

With vbdrv from a pair replica on a MOS replica of the tail stack, fed by a
PMOS mirror alone, the conducting pair device ended 32 mV short of
saturation at the pulse peak at ff_lowv_hot_wcs (ff, 1.08 V, 85 C, wcs
passives), while ss_hot kept 68 mV (``signoff sim benches/blocks.toml
output_block --corner ff_lowv_hot_wcs``, headroom_mv = -32.45). The mirrors
that feed the tail line and the replica leg run a few percent high at ff, so
the tail carried 9.6 mA against 8.3 mA at ss_hot, into the same 87 ohm loads.

Fix: half of the replica leg's 50 uA now comes through an rsil from VDD, so
the tail falls where the loads are high and the supply low. The same bench
then gave 25 mV at ff_lowv_hot_wcs and 141 mV at ss_hot, with 324.5 mVpp at
ss_cold_bcs.
