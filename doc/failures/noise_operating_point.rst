Noise analysis without an operating point
=========================================

The first run of the model bench at tt stopped in the delay chain's noise deck
with "Too many iterations without convergence". The deck's own ``op`` had
converged with dynamic gmin stepping (150 uA through the held ramp), but the
noise analysis solves its operating point again and gave up before gmin
stepping could help. The supply, the noise analysis's input source, also had
no AC value.

Fix: the noise deck sets ``itl1=500 gminsteps=100`` and gives the supply
``ac 1``. The run at tt then gave 150 uA at a switching point of 0.58 V and
the noise density from 1 kHz to 100 GHz.
