Window bench timed against the wrong ck edge
============================================

The window_block bench first took the wrap as the last ck edge before SQ
rose. That holds at tt, where SQ follows the wrap by 0.72 ns, but at ss_hot
and ss_cold_bcs SQ follows it by 1.18 to 1.23 ns, so the bench took the next
edge and printed an SQ delay of 0.23 ns and a window that opened 5.1 ns before
the wrap.

Fix: the bench now takes the 32nd ck edge after EN rises as the wrap. The
window then opens 4.1 ns before the wrap and closes 5.4 ns after it at ss_hot.
