Design review
=============

The block plan was reviewed once before any circuit was drawn. The readers had
only the specification, the locked limits and the plan, and worked concrete
cases by hand from the kit's model corner files, process figures and standard
cell tables. No circuit was simulated in that review. Every finding below
changed the plan, and no limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pulse width set by plain inverters on VDD. Trimmed to 1.00 ns at
       1.2 V and 27 C, such a chain reaches 1.21 to 1.31 ns at ss, 1.08 V and
       85 C and 0.74 to 0.78 ns at ff and -40 C, before trim residue and edge
       shaping, and half a trim step is 5.5 to 7.8% at ss.
     - high
     - The delay chain is current-starved from nbias and loaded with MIM
       capacitors, so its delay goes as C (VDD/2) / I. Plain stages may be
       mixed in to cancel the supply slope. The code range only spans what
       this chain's spread needs, with steps of 0.06 ns or less.
     - trim.width_ns at every corner; the pulse former's block bench
       (output_block) at ss_cold and ff_hot.
   * - R2
     - Start-up with EN on the mirror gates. 50 uA must charge several pF of
       tail gate capacitance, so the tails take 9 to 90 ns to come up, the
       1 mV kick on the tank decays long before the pair has gain, and the
       90% point lands at 16 to 30 ns or later at ss_cold. A 25 ns bench would
       also take its final amplitude while the tail still rises.
     - high
     - IBIAS and every reference stay on. EN closes an NMOS switch in series
       with each tail drain (30 mV at full current), so the tails settle
       within about 0.3 ns and the kick survives. Mirrors are long enough for
       15% tail accuracy. The vco bench runs 50 ns (80 ns since R7) and
       takes the final amplitude as the mean of the last 10 ns, which must
       move less than 1%.
     - vco.startup_ns at every corner, with the tail current's 90% time
       (tail90_ns) printed beside it.
   * - R3
     - Quad gate bias from a VDD divider. At ss_cold the switches' peak
       overdrive is 0.18 V, the RF nodes float for up to 38% of the cycle and
       the output falls to 240 to 260 mV peak-to-peak. At ff_hot the switches
       on the low baseband side barely turn off.
     - medium
     - vblo comes from a replica, a quad-type switch on a copy of the
       baseband high level, so the overdrive is the same at every corner.
       Quad and coupling are sized for 0.25 V at the driver gates at ss_cold,
       and the driver loads are 60 ohm so that full switching gives 300 mV at
       the worst crossing (ss, bcs rsil, -40 C, tail 15% low).
     - trim.out_mvpp at every corner; output_block at ss_cold and ff_hot.
   * - R4
     - A bank rule of 4.30 GHz at code 0 and 3.70 GHz at code 15 at every
       corner. With the MIM at plus or minus 10% a 0.48 pF bank cannot meet
       it, and a 0.74 pF bank that does would push ff code 0 beyond the
       prescaler and make half a step 0.86%.
     - medium
     - The bank stays at 0.48 pF. At every process corner at 1.2 V and 27 C
       the carrier must lie above 4.0 GHz at code 1 and below it at code 14.
       Half a step is budgeted at 0.56%, the readings are taken at codes 2
       and 13, and the prescaler must divide from 3.5 to 4.6 GHz.
     - The trim bench prints both DIVOUT readings, the chosen code and its
       fitted residual (ft_residual_pct) at every corner; vco_block prints
       the carrier at the end codes.
   * - R5
     - CI time. With 250 to 400 devices and faults run after every other
       check, a 2-core machine needs about 57 minutes at the plan's unmeasured
       simulation rate, and reaches the 120 minute limit if the rate is 2.2
       times worse.
     - medium
     - The starved chain cuts the device count. One 100 ns chain run at tt is
       timed and recorded, and each bench's time budget follows from it.
       Reading transients are about 60 ns. The circuit fault that does not
       involve the model is aimed at the chain bench.
     - The times recorded under Simulation time, and the time of the
       whole CI run.
   * - R6
     - The Rp budget left out the pair's output conductance, so Rp is 135 to
       144 ohm, the amplitude 0.86 to 0.92 V and the loop gain 2.7 to 2.9,
       not 3.
     - low
     - The Rp budget is 140 ohm with the pair's conductance counted, and the
       pair needs at least 43 mS per device.
     - vco.startup_ns and the vco bench's amplitude (amp_v) at ss_hot and
       ss_cold.

Review of the nbias change
--------------------------

The first whole-macro run showed a fault that the plan review had not found.
When EN closes the tail switches, every tail leaves triode and gives about a
third of its channel charge to nbias. With about 14 pF of tail gate on the
one-unit IBIAS diode, nbias rose by 72 mV at tt within 1 ns of EN and was
still 8 mV high 39 ns later (scratch run of the vco deck with nbias saved,
schematic).
The VCO amplitude at ss_hot fell from 1.23 V to 1.06 V peak differential over
the first 60 ns (trim bench, final run at ss_hot, schematic).

We proposed to regenerate nbias from a ten-unit diode fed ten times IBIAS
through a PMOS mirror. One independent reader reviewed that change against the
specification alone, with operating-point and mismatch runs of the kit's
devices, and reported the faults below. The change was not made, and the plan
stands as it was. The kick stays open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R7
     - nbias kick at enable, as above. Tails are more than 15% off for the
       first 20 ns after EN, and the vco bench's final amplitude still moves
       by 0.9% over 40 to 50 ns at tt, close to the 1% that the bench accepts.
     - high
     - Open. The candidate fixes are current steering of every tail while EN
       is low (no charge is released, but the tails draw full current while
       disabled) and a low-impedance nbias whose DC value is still the unit
       diode's. Both change the plan and need their own review.
     - vco.amp_drift_pct and vco.startup_ns at every corner; the trim bench
       at ss_hot. Because of this kick the vco bench runs 80 ns rather than
       50 ns: at 50 ns its final amplitude still moved by 1.27% (ss_cold) and
       1.21% (ff_hot) over the last 10 ns, and the bench gives no figure
       while it moves by more than 1%.
   * - R8
     - The ten-unit multiplier's ratio moves with supply and process, because
       the unit mirror's drain sits at VDD minus a PMOS gate voltage and the
       PMOS output's drain at nbias. It is 0.93 at ss, 1.08 V, -40 C and 1.14
       at ff, 1.32 V, so the VCO tail would reach 0.82 and 1.22 of nominal.
       Our own sweeps of longer and narrower mirror devices left nbias 8 to
       19 mV off the unit diode's voltage at tt and ff.
     - high
     - The multiplier was dropped (R7 stays open).
     - Operating-point sweeps of the multiplier at the five corners.
   * - R9
     - Mismatch of the multiplier. A 200-unit tail on the new nbias has a
       sigma of 3.6% in 60 samples at tt, against 2.3% on the unit diode.
     - medium
     - Dropped with the multiplier. Any later nbias buffer must use a larger
       unit pair than the tails' own geometry.
     - Mismatch samples of the bias cell when it changes.
   * - R10
     - Width trim arithmetic. With the first cut's spread of about 0.8 (ff)
       to 1.15 (ss) times the tt width at 1.2 V and 27 C, covering code 0 at
       0.95 ns or less at ss and code 7 at 1.05 ns or more at ff needs a tt
       step of at least 0.0695 ns, which is 0.080 ns at ss, so half a step is
       4.0% rather than 3% and the step limit of 0.06 ns cannot hold with
       8 codes.
     - medium
     - Accepted as a budget change: steps of at most 0.08 ns at ss, half a
       step budgeted at 4%, so the width budget sums to 17% against the
       specification's 25%. The current cut does not meet it yet. Its step is
       0.088 ns at ss (4.4% half step), and its drift from the trim point to
       ss, 1.08 V and -40 C is +19% against 10%.
     - trim.width_ns at every corner, with the readings and the chosen width
       code printed beside it.

Runs that exist now
-------------------

The vco, chain and trim benches run in CI under ``signoff run`` at the five
corners of the locked limits, and the trim bench also at 10 mismatch samples
at tt. The block benches in benches/blocks.toml (vco_block, divider_block and
output_block) are run by hand while designing and are not part of CI. Still to
come are the runs at the crossings of the specification's ranges (slow process
with low supply and cold, fast process with low supply and hot, resistors and
capacitors against transistors), the model and its comparison with the
transistors, and everything on the drawn VCO core.
