Timestep too small at a step of the pins
========================================

With the planted quad fault applied (tests/faults/quad_gate_pasted.patch), the
model bench stopped twice with "Timestep too small" at tt: in the carrier
sweep at 33 ns, where the frequency code steps from 6 to 7, and in the width
sweep at 40 ns, where SQ falls. Both times the tank was running, one RF node of
the faulty quad floated for half of every carrier cycle, and the solver
named the branch of a start-up kick source (1.6 V into 1 fF) as the trouble.
The same decks ran on the good circuit.

Fix: the model bench steps its code pins and the input of its SQ inverter in
200 ps instead of 50 ps, and pushes the start-up charge (1.6 fC into each side
of the tank and each CML divider) in with current pulses, which add no branch.
Each change alone got the failing width sweep through. With both, the faulty
circuit runs at tt and ff_hot and gives a bandwidth of 0.035 and 0.042 GHz
(model bench with the fault applied, schematic with the extracted core).
