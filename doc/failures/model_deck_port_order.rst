Model bench decks with SQ on the POL port
=========================================

When POL was added to the pulse former, its port list became vdd vss en sq pol
wt0 wt1 wt2 nbias bbp bbn. The model bench's two deck builders were edited by
hand to the new list, but with the extra 0 placed before sq, so SQ was tied to
VSS and the square wave drove POL. The pulse path then sent no pulse, and the
first model bench run at tt failed on a missing pulse rather than giving a
wrong figure.

Fix: SQ goes to its own port and POL is held low through 1 kohm in both
builders. Every bench that instantiates a cell now was checked against the
cell's .subckt line (bias_loop, output_block, vco_block, the core, model and
polarity benches).
