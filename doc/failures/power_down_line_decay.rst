Supply current decaying slowly after PD
=======================================

The first power-down opened the error amplifier's foot, pulled its output to
VDD, clamped nbias and turned off the vblo divider. With nbias at VSS every
tail and replica leg is off, yet the macro still drew 17.1 uA averaged over
the last 10 ns of 25 ns of PD high after running (scratch whole-macro deck
with EN high from t = 0 and PD rising at 52 ns, tt, schematic), and the
current was still falling.

A scratch copy of the top level with one supply source per block (PD rising
from idle, tt) placed 6.4 uA in the tank's supply and 4.1 uA in the
prescaler's, 15 to 25 ns after PD. The lines vblo, vbclk and vbdrv only
decay through their own replica diodes, which slows down as the diode turns
off, so the lines fall for microseconds. Their coupling capacitors to the tank
and to the first divider's outputs charge from VDD all that time. The replica
mirrors' PMOS gates also crept towards VDD on their own subthreshold current
and kept feeding the lines.

Fix: PD pulls the three mirror gates to VDD and clamps vblo, vbclk and vbdrv
to VSS with 1 um NMOS switches, so the coupling capacitors charge within a
few nanoseconds. The wake timer's capacitor, which PD charges to VDD, was
recharged by a 1 um PMOS and took 4.9 uA 15 to 25 ns after PD at ss_cold; its
switch is now 4 um. What is left 15 to 25 ns after PD is mostly the mixer's
gates discharging through their 8.4 kohm bias resistors, whose coupling
capacitors hang on the tank (4.0 uA at ss_cold from idle).
