* Lumped tank coil, the one ideal element of the macro

.subckt coil tp tn ct
L1 tp half_p 0.5n
R1 half_p ct 1.52
L2 ct half_n 0.5n
R2 half_n tn 1.52
C1 tp tn 78f
.ends coil
