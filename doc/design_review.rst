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
       15% tail accuracy. The vco bench runs 50 ns (80 ns after R7, 30 ns since R38) and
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
     - Closed later by the nbias buffer (see Review of the first transistor
       cut and Review of the nbias buffer below).
     - vco.amp_drift_pct and vco.startup_ns at every corner; the trim bench
       at ss_hot. Because of this kick the vco bench runs 80 ns rather than
       50 ns: at 50 ns its final amplitude still moved by 1.27% (ss_cold) and
       1.21% (ff_hot) over the last 10 ns, and the bench gives no figure
       while it moves by more than 1%. With the nbias buffer it now runs
       30 ns (R38), and the amplitude moves by 0.14% at most over 20 to
       30 ns.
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

Review of the first transistor cut
----------------------------------

The first cut was read as at a design review: every cell netlist, the
benches, the measurements and the trim program, and the waveforms of one
whole sign-off run. Trim-bench runs at the crossings of the specification's
ranges were added. Each finding was mended as below, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - When EN closes the tail switches the tails give channel charge back to
       nbias. In the chain run at tt the supply current was 35 mA 3 ns after
       EN and fell to 22 mA over about 20 ns, and the tank amplitude
       overshot its final value by 31%. In the vco bench with the first
       cut's bias cell the supply current came within 5% only 43.7 ns after
       EN, with a 33% amplitude overshoot (tt, schematic).
     - high
     - nbias is driven by a buffer in the bias cell: a 40-unit shunt diode,
       a PMOS source and a tail-less error amplifier that holds nbias at the
       IBIAS diode's voltage. It was reviewed before it was built (R16 to
       R18).
     - Rows enable_settle (vco.settle_ns, at most 10 ns) and
       enable_overshoot (vco.overshoot_pct, at most 10%) at every corner,
       and nbias_loop (bias_loop.phase_margin_deg, at least 60 degrees).
   * - R11
     - div32 is a ripple counter that toggled every stage on the first clock
       after its clear, so the first pulse left about 2.5 ns after EN while
       the oscillator was still starting (450 mVpp against 340 mVpp later,
       chain run at tt).
     - medium
     - EN low now sets every stage high. The counter counts down, so that
       is the count just after stage 5 rises, and the first rising edge of
       sq follows a full count of 32 ck cycles. DIVOUT and sq sit high while
       EN is low.
     - The trim bench's final run prints the first pulse's start, width,
       amplitude and carrier (first_pulse_ns, first_width_ns,
       first_out_mvpp, first_carrier_ghz) beside the last pulse's. At tt the
       first pulse starts 33.2 ns after EN and equals the last one.
   * - R12
     - Each CML divider had one master load drawn 4% long so that the silent
       simulator could start it, an offset in the product for the bench's
       sake.
     - low
     - Both dividers are symmetric and are their own subcircuits. The
       benches push 1.6 fC into one side of each master latch as EN rises,
       as they do for the tank.
     - divider_block prints each divider's smallest working input swing at
       3.5, 4.0 and 4.6 GHz beside the swing it gets in the prescaler.
       Recorded under Crossings.
   * - R13
     - At ss, 1.08 V, -40 C with bcs resistors and capacitors the second CML
       divider stopped about 30 ns after EN and DIVOUT never rose again. It
       had toggled only while R7's kick lifted its tail.
     - high
     - The second divider has 20-unit tails, 75 um loads and a 36 um clock
       pair, and the first divider 28-unit tails, so both regenerate with
       the low rsil of that crossing (failure note "Second CML divider stopped
       where rsil is low").
       The crossing is a corner (ss_cold_bcs) of the sign-off. Once the
       divider counted there, the output row failed at that corner (220 mVpp
       against 250 mV), so the driver tail went from 8 to 10 mA and its
       loads from 60 to 65 ohm (261 mV).
     - Every row of signoff/quietpulse.toml at the corner ss_cold_bcs.
   * - R14
     - Width drift after trim of +19% at ss_cold (1.220 ns), and a step of
       0.088 ns at ss.
     - medium
     - The drift came mostly from the delay chain: a 1 um switch above
       each starving device set the ramp current, and a slow sense
       inverter tripped late at low supply and cold (failure note "Pulse
       width drifted from its trim point"). The switches are 4 um, the inverters 1u/1u, each
       ramp has a MIM behind an always-on PMOS that cancels the gates'
       supply slope, and the starving-gate filter follows nbias within
       3.4 ns. The code range was then re-centred for the buffered nbias.
     - trim.width_ns at every corner and crossing; the readings at codes 1
       and 6 give the step at ss and ff.
   * - R15
     - The trim program refused a code given as a NumPy integer.
     - low
     - Any integral type is accepted. A bool, a float and text are still
       refused.
     - tests/test_trim.py (NumPy integer codes of every width, and bool,
       float and text codes and readings that must fail).

Review of the nbias buffer
--------------------------

The buffer for R7 was reviewed once before it was built, by a reader who had
only the specification and the changed plan. The reader built the buffer from
the plan's text with the kit's devices and a stand-in tail load, and ran
operating points, AC loop gain, transients and 100-seed mismatch in ngspice
at the ss, ff, sf, fs and tt corners with both supply and temperature ends.
No circuit of the project was read in that review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R16
     - The amplifier's random offset moves every tail together and had no
       place in the tail budget. With the plan's 6 um by 0.5 um mirror it
       was 2.28 mV sigma at tt (100 seeds), half of it from the mirror, and
       took the VCO tail's 3-sigma error from 6.4% to 8.5%.
     - medium
     - The mirror PMOS is 12 um by 1 um, as the reader proposed: 1.9 mV
       sigma (bias_loop, 20 samples at tt, schematic). A wider 16 um by
       4 um pair was also tried and dropped, because the reader showed its
       systematic offset and headroom to be worse over the skew corners.
     - bias_loop prints the offset (offset_mv) at every corner, and
       leakage_mismatch runs the whole macro at 10 samples.
   * - R17
     - The plan promised a stability bench but listed none, and the vco row
       did not name the settling figures.
     - medium
     - benches/bias_loop.sp loads nbias with every block that hangs on it,
       measures the closed-loop response from the IBIAS pin and derives the
       loop gain as H / (1 - H), because vref reaches only the amplifier's
       other input. It prints the phase margin, a 10% reference step's
       overshoot and the offset.
     - Row nbias_loop at every corner; the vco bench's settle_ns and
       overshoot_pct rows.
   * - R18
     - The buffer raises the noise on nbias about four times (137 uV rms
       against 34 uV, 1 kHz to 10 GHz, tt), which the starved delay stages
       turn into about 1.3 ps rms of width jitter.
     - low
     - No change to the circuit. The model's jitter estimate from .noise
       includes the bias cell, the pulse former and the driver on nbias. It
       gives 1.11 ps rms at tt (make signoff).
     - model.trail_jitter_noise_estimate_fs at every corner (model bench,
       described under Model of the output).

Review of the signed-off macro and the plan's additions
-------------------------------------------------------

The signed-off macro was run again on a fresh clone and its waveforms were
read, with review transients added (EN low for 40 ns, four more crossings,
each corner's final trim run taken as a pulse train against the indoor
emission mask). One independent reader then read the plan's additions
(bi-phase, pulse shape, power-down) against the as-built cells by hand. The
findings and their fixes, as recorded in the quietpulse plan review, section
Review of the signed-off macro and the plan's additions, are below with the
runs of this project that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - With EN low the macro draws 2.56 mA at tt, a tenth of its running
       current, because the nbias buffer's shunt and the replica legs stay on.
     - medium
     - A PD pin. PD high opens the amplifier's foot, turns the PMOS source
       off, clamps nbias and the three gate lines to VSS and turns every
       replica leg off. EN keeps its idle state with the bias on.
     - Row pd_current (mode bench) at every corner.
   * - R20
     - The comb's peak line is 3.1 to 5.5 dB over -41.3 dBm/MHz, and even
       with a random polarity the near-rectangular pulse misses the
       0.96 to 1.61 GHz band by 4.0 to 8.4 dB.
     - high for a product
     - POL with a PRBS, and envelope edges of about 0.35 ns made by a
       current-limited inverter that slews each gate's last stage.
     - Rows mask_margin (model, every corner) and mask_margin_transistor
       (tt).
   * - R21
     - CI took 39 min 28 s on another 8-core machine, and the model-moving
       fault reran the model bench at six corners.
     - medium
     - The model fault fails bandwidth_typical, held at tt alone. The model
       bench simulates only the trim readings, the vco and chain benches and
       the trim readings are shorter.
     - Simulation times of the whole CI run (Simulation time).
   * - R22
     - An EN-only power-down would restart nbias from a clamp and fail the
       settling row at every corner.
     - high
     - EN keeps the idle state, PD is a separate pin with a wake time.
     - Rows enable_settle and enable_overshoot (vco bench from the idle
       state), row wake.
   * - R23
     - With the replica legs off, the AC-coupled gate lines recharge in 11 to
       60 ns from their own legs.
     - high
     - A wake boost. After PD falls a timer (a MIM discharged at a fraction
       of IBIAS) connects copies of the vbdrv, vblo and vbclk legs to their
       lines for about 60 ns. The wake deck takes the wake as the time until
       every line and the supply current stay within 1% of their idle
       values, 71 to 91 ns at the six corners (schematic).
     - Row wake (at most 120 ns, the datasheet's wake time) at every corner;
       rows wake_width and wake_amplitude.
   * - R24
     - A kick that acts before the tails conduct decays, so a bench that
       starts the tails late never starts the tank or the dividers.
     - high (sign-off)
     - The tank kick is pushed four times over the first 0.9 ns after each EN
       rise, the divider kick over 1 ns. The mode bench kicks again at its
       second EN rise.
     - Mode bench (a pulse after the wake at every corner), vco bench.
   * - R25
     - PD rising while SQ is low: div32's clear forces SQ high as nbias
       collapses, and a ramp node stalls mid-rail.
     - high
     - A 0.3 um NMOS on each ramp node holds it low while the internal
       enable is low. Without the clamps the pulse former alone drew 11 uA
       with the ramps at 0.25 to 1.2 V (scratch deck at tt, schematic).
     - Row pd_current (mode bench, PD rising 58 ns after EN with SQ low).
   * - R26
     - The leaking carrier is one line that the polarity does not spread, so
       the mask needs it 36 dB down.
     - low
     - The model adds the measured leakage as one line after the polarity.
     - Rows leakage_mask and leakage_mask_mismatch (36 dB), mask_margin.
   * - R27
     - The margin 2.4 GHz below the carrier depends on the edge's shape, so a
       trapezoid fitted to an exponential edge passes a corner that fails.
     - medium
     - The model's mask figure takes the complex envelope of the pulse
       recorded at its corner.
     - mask_margin (model) and mask_margin_transistor (tt).

Review of the power-down, bi-phase and shape changes
----------------------------------------------------

Before they were built, the changes (one internal enable, clamps, edge
shaping, the flip-flop, the benches, rows and CI time) were reviewed by one
reader who had only the specification and the changed plan, and who worked
cases by hand without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R28
     - A current-limited stage driving the rsil attenuator directly gives a
       concave rise and a faster fall, about 27 dB down in the low band, and
       the driver pair compresses the edges further.
     - high
     - The limited current slews the gate of the last, full-size inverter
       instead, so the attenuator sees the inverter's own transfer curve
       swept at a fixed rate. Edges at the output are 0.33 to 0.42 ns and
       one pulse's spectrum in 0.96 to 1.61 GHz lies 32.5 to 38.9 dB under
       its peak at tt, ss_cold, ss_cold_bcs and ff_hot (trim bench final
       runs, schematic).
     - mask_margin at every corner, mask_margin_transistor at tt, both
       taken after the driver.
   * - R29
     - Trim readings of 52 ns miss the second falling DIVOUT edge at code 13
       on slow capacitors.
     - high
     - Readings that end at DIVOUT's second fall, 57 ns at most (the fall
       comes about 54 ns after EN at code 13 on slow capacitors).
     - Trim bench at every corner.
   * - R30
     - A mode bench that waits the 1 us wake limit at a 4 ps step would cost
       about 33 CPU minutes a corner.
     - high
     - The datasheet's wake time is 120 ns and the row wake holds the wake
       deck to it. The mode bench runs the power-down and the wake at a 0.5 ns
       step and raises EN inside the wake, and the wake timer starts the
       tails (R38, R40).
     - Row wake, mode bench.
   * - R31
     - POL changing every 32 ns is sampled correctly by a flip-flop on the
       wrong edge too, so a planted slip could pass.
     - medium
     - In the trim bench's final run POL is high from 40 to 58 ns only, so
       only the falling edge near 50 ns sees a 1.
     - Row biphase_phase_typical and the planted fault.
   * - R32
     - PD at 52 ns can land while SQ is still high.
     - medium
     - PD rises 58 ns after EN.
     - Mode bench.
   * - R33
     - PD must open every path from VDD, not just the named legs.
     - medium
     - The amplifier's foot, the source, the vblo pull-up leg and the three
       mirror gates are all switched, and the lines are clamped.
     - Row pd_current, from a transient.
   * - R34
     - PD falling with EN high lets the tails start before the lines have
       settled.
     - medium
     - First no circuit, with a datasheet rule (EN low while PD falls, EN
       one wake time later). The wake timer now holds the tails off (R40).
     - Mode bench and mode_en_high (R40).
   * - R35
     - 1% of nbias is 5 mV, 5 to 7% of a tail current.
     - low
     - The wake deck also waits for the supply current to be within 1% of
       its idle value, which covers the tails' share of nbias.
     - Row wake.
   * - R36
     - The 36 dB leakage that the mask needs had no row over the mismatch
       samples.
     - low
     - Row leakage_mask_mismatch at 10 samples.
     - leakage_mask_mismatch.
   * - R37
     - A phase taken over a nominal 32 ns shift is off by hundreds of degrees
       with a 1% carrier error.
     - low
     - Each pulse's phase is taken against the tank.
     - pytest cases of the polarity measurement.

Review of the signed-off bi-phase and power-down macro
-----------------------------------------------------

The macro with bi-phase, the shaped pulse and power-down was run again on a
fresh clone and its sign-off records read. These findings came from that
review. The fixes were made without dropping a row, corner or sample, and no
limit was eased. R39 and R43 to R47 concern the strobed driver and are
recorded under Review of the strobed driver.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R38
     - A whole CI run took 46 min on 8 cores and 286 min of CPU time on the
       reviewing machine, so a 2-core machine would need more than CI's
       120 min. The design machine is slower still: the chain deck alone at
       tt took 323 s of CPU for 76 ns at a 4 ps step.
     - high
     - Every tank transient runs at a 12 ps maximum step, which needs about
       half the Newton iterations of 4 ps. Trapezoidal integration then reads
       the tank 0.76% low, but the trim readings and the final run share the
       step, so the trim takes the scale out. On one final trim deck at tt
       the carrier read 4.0014, 3.9939 and 3.9849 GHz at 8, 10 and 12 ps, and
       width, output, leakage and the bi-phase figures moved by 0.3% or less.
       The reading decks and the chain deck stop at DIVOUT's second fall, the
       vco deck ends at 30 ns before the first pulse, the wake deck at 520 ns
       and the core bench's decks at 22 ns. The mode bench hands its state
       from deck to deck and runs the power-down and the wake with gear at a
       0.5 ns step (failure note Mode bench state handover). The core is drawn
       with wider fingers, so its extraction has 59 MOS instances instead of
       228, which took 19 to 25% off every whole-macro deck. The trim and
       model benches run their decks one after another, because two
       simulators a bench run on 8 cores raised every run's CPU time (161
       against 129 CPU minutes for the same CI run).
     - Simulation time: a fresh-clone ``.ci/run`` took 20 min 14 s on
       8 cores and 129.0 minutes of CPU time, both configurations SIGNOFF
       PASS with every row, corner and sample. A second run of the same
       design took 23 min 25 s and 147.1 minutes on a slower day.
   * - R40
     - PD falling with EN high, or EN rising inside the wake, starts the tails
       before the gate lines have recharged (in the EN-high order run rose
       0.59 ns after PD fell, and the first pulse left 53 ns after it).
     - medium
     - run is EN and a latched ready, which PD clears and the wake timer sets
       about 70 mV under the level at which boost ends, so the tails start
       7 to 9 ns after the wake copies let go of the lines, whatever EN does.
       The timer node sits at VDD while PD is high, so PD falling with EN
       high passes no pulse of run. This replaces R34's datasheet rule.
     - Mode bench (EN rising 10 ns after PD falls, inside the wake) at every
       corner in CI, rows pd_current, wake_width and wake_amplitude. Bench
       mode_en_high (EN high throughout) at the six sign-off corners and the
       crossings (``make mode-orders``, ``make crossings``), in Crossings.
   * - R41
     - POL's setup and hold were known at tt only. The timing bench's sweep
       sat about a fixed guess of DIVOUT's edge, so it missed the sampling
       point at ss_cold and ff_hot, and an empty side raised a ValueError.
     - medium
     - The bench finds SQ's and DIVOUT's falls in a short first run, centres
       its sweep on SQ's fall, takes setup and hold for each direction of POL
       and fails as a measurement error on an empty or disagreeing side.
       Worst over tt, ss_cold and ff_hot: setup 0.68 ns, hold -0.28 ns about
       DIVOUT's fall.
     - ``make polarity-timing`` at tt, ss_cold and ff_hot, in the datasheet.
   * - R42
     - The project's crossings of the trim, block and model benches had not
       been rerun since the shaped pulse and the power-down.
     - low
     - Rerun with the design of this review, every bench at the three
       crossings.
     - Crossings (``make crossings``).

Review of the strobed driver
----------------------------

The driver's tail now conducts only in a window that a latch in div32 opens
five ck edges before the count wraps and closes four after it. The plan of
that change went to one independent reader, who had only the specification
and the changed plan and worked the worst corners by hand without
simulation. R39 and R43 to R47 are the findings of the earlier review of the
strobe's first plan; R48 to R56 are this reader's findings on the changed
plan. Every fix below went into the plan before the cells were drawn, except
where the row says otherwise. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - The output stood 4.4% over its row at ss_cold_bcs and the power 5.8%
       under its row at tt, with the driver's 10 mA tail on all the time for
       a pulse of 1 ns in 32.
     - high
     - Strobed driver. Swing from the gates (3.5 pF coupling, 168 um pair)
       and a 290-unit tail, power from the window.
     - Rows amplitude_margin (trim.out_mvpp at least 300 mV at every
       corner) and power_strobed (chain.power_mw at most 28 mW at tt).
   * - R43
     - A window closing two ck periods after the wrap cuts the pulse's
       trailing edge at tt and ss.
     - high
     - The window closes on count 27, four ck edges after the wrap.
     - Row window_close (trim.window_close_ns at least 0.5 ns at every
       corner, for the widest width code).
   * - R44
     - The tail's common-mode step turns differential through mismatch, with
       the same sign every period, so POL does not spread it.
     - high
     - The switch gate is driven by a starved inverter, so the tail ramps
       over 1.1 to 2.1 ns (output_block bench at six corners). The part of the output that
       POL does not flip is counted as lines against the indoor mask.
     - Rows unsigned_lines and unsigned_lines_mismatch
       (trim.unsigned_margin_db at least 6 dB at every corner and in the 10
       samples); trim.cm_step_mv in the datasheet.
   * - R45
     - A static decode of the ripple counter's wrap glitches.
     - medium to high
     - A set-reset latch, set by a decode of count 4 and reset by a decode
       of count 27, held reset while run is low. An even count never shows
       as a ripple's transient, and 27 shows only inside ripples while the
       window is closed.
     - window_block bench at tt, ss_hot, ss_cold_bcs and ff_hot: ten
       crossings of each of 0.2, 0.5 and 0.8 VDD for five windows, the
       bench failing otherwise.
   * - R46
     - A larger tail leaves the pair below saturation at ss_hot and 1.08 V.
     - high
     - The loads stay at 65 ohm, the swing comes from the gates, and vbdrv
       comes from a pair replica on a replica of the tail stack. The tail
       runs in triode at about 0.1 V, because a saturated tail would leave
       the pair 0.1 V short at ss_hot.
     - Row pair_headroom (trim.pair_headroom_mv at least 0 at every
       corner); ff_lowv_hot in Crossings.
   * - R47
     - EN low holds a count inside a window that closes after SQ rises, so
       the driver's tail would start with every other tail.
     - medium
     - The latch is held reset while run is low, so the first window opens
       27 ck edges after run rises. The settling record ends at 27 ns and
       fails if the outputs' common mode moves by more than 10 mV in it.
     - vco bench (enable_settle, enable_overshoot); window_block bench's
       first window after each EN rise.
   * - R48
     - With the window set on count 3 and a starved ramp of 1 ns, the tail
       reaches 90% only 1.85 ns before the envelope at ss_cold_bcs. An RC
       ramp misses by more than 1 ns.
     - high
     - Set on count 4, a starved inverter, and a follower that lifts the
       switch gate to the edge of conduction.
     - Row window_open (trim.window_open_ns at least 2 ns at every corner).
   * - R49
     - A tail line of 10 units at 0.5 mA peaks about 38 mV high at each
       window edge and is still 6 to 10% high when the pulse starts, and a
       90% opening point cannot see it.
     - medium
     - The line is a 30-unit diode at 1.5 mA. The opening row takes the
       common mode as settled within a tenth of its step of its value at the
       envelope's start, and trim.window_settle_ns gives the lead to a 2%
       band. That band is not reached before the envelope, because the
       triode tail follows the baseband's common mode at the pair's gates
       (failure note Driver common mode follows the pulse).
     - trim.vbtail_window_mv and trim.nbias_window_mv; row window_open.
   * - R50
     - The leakage gap ends 3 ns before the pulse, where the tail is only
       partly on, so a leaking mixer reads several dB better than it is.
     - medium
     - trim.leakage_db is the worse of the gap's reading and the reading
       with the tail settled, up to 1 ns before the envelope
       (trim.leakage_gap_db, trim.leakage_on_db).
     - Rows leakage, leakage_mismatch, leakage_mask and
       leakage_mask_mismatch.
   * - R51
     - The settling record ends about 0.5 ns before the first window at a
       fast carrier.
     - medium
     - The vco deck ends at 27 ns and fails if the common mode moves.
     - vco bench at every corner.
   * - R52
     - 12 mA from current alone leaves the pair 0 to 0.07 V over saturation
       at ss_hot; 73 ohm loads would cost 48 mV.
     - medium
     - As R46.
     - Row pair_headroom.
   * - R53
     - The output's common mode now steps by about 0.3 V every 32 ns, which
       the balun or antenna must reject.
     - medium
     - The datasheet states the step and the rejection it needs.
     - trim.cm_step_mv; datasheet, Output stage.
   * - R54
     - The closing row's width increase to code 7 comes from a fit at 1.2 V
       and 27 C, about 20% short at ss_hot.
     - medium
     - The fitted increase is scaled by the measured over the fitted width
       at the chosen code.
     - Row window_close; pytest cases of the width increase.
   * - R55
     - Moving the driver's tail off nbias changes the nbias buffer's load,
       so its stability record is out of date.
     - high
     - The bias_loop bench runs with the new driver.
     - Row nbias_loop at every corner.
   * - R56
     - PD clamps nbias but not the tail line, and a starving device on
       nbias leaves the switch on if PD comes inside a window.
     - low
     - en low pulls the switch gate down through a device off nbias, and
       turns the line's mirror off.
     - Row pd_current (mode bench) at every corner.

In the fresh-clone CI run of commit 06e6bae (schematic blocks with the
extracted core) the output is 314 mV at ss_cold_bcs and the power 27.8 mW at
tt. The tail is settled 2.57 ns or more before the envelope and 2.88 ns or
more after it at the widest code, the unsigned lines are 25.7 dB or more
under the mask at the corners and 7.5 dB or more over the samples, and the
pair keeps 119 mV or more over its saturation voltage. R49's 2% band is not
reached before the envelope, as said above, and the run's CPU time exceeds
the budget (Simulation time). Two faults that the strobe's first CI run
(commit f43c536) found are recorded as failure notes: vbdrv slow to settle after power-down, and the planted
quad fault missed by the model.

Runs that cover the findings
----------------------------

A figure named bench.figure under "Covered by" is printed by that bench in
``signoff run signoff/quietpulse.toml``, which CI runs at the five corners of
the locked limits and at the crossing ss_cold_bcs, every bench on the
extracted VCO core, and the trim bench also at 10 mismatch samples at tt. A
row name (nbias_loop, enable_settle, enable_overshoot, the bi-phase, mask,
power-down, wake and strobed-driver rows) is a row of that configuration. ``signoff run signoff/vco_core.toml`` checks the drawn core
(DRC, LVS, extraction) and trims the extracted core with its coil, bias and
tank loads at the five corners. The block benches output_block, vco_block,
divider_block and window_block are in benches/blocks.toml and run outside CI, by ``make
blocks`` at tt and by ``make crossings`` at the three crossings (recorded
under Crossings), and so does the polarity bench (``make polarity-timing``). The model bench prints the model's parameters, its
-10 dB band and sidelobe at every corner, and at tt compares the model with
one transistor pulse (see Model of the output). Test files are pytest, run by
``make test`` before sign-off.
