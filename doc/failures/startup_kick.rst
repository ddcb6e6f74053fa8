Start-up kick stored energy in the coil
=======================================

The first vco bench started the tank with an .ic of 1 mV across tp and tn.
ngspice holds such nodes during the operating point, so a DC current flowed
through the coil halves and the stored energy was worth about 8 mV on the
tank (estimated from the operating-point coil current of the first vco_block
run, schematic), several times the intended kick.

Fix: the benches push 1.6 fC into tp and pull it from tn through 1 fF
capacitors as EN rises. That leaves 1 mV across the 1.58 pF tank with no
current in the coil.
