Via stacks drawn empty from string counts
=========================================

The first cut of the layout script passed every PCell parameter as a string,
as the kit's device PCells expect ('2u', '20'). The kit's via_stack compares
its row and column counts with numbers, so with strings each stack failed
inside the PCell, KLayout printed a traceback for it and went on, and the GDS
was written with every via stack empty (first run of layout/vco_core.py, not
kept).

Fix: the script gives via_stack its counts as integers and every other
parameter as a string. A build whose log shows a PCell traceback is not used.
