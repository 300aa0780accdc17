Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the plan, and who worked concrete cases through it. A second reading of the plan and the specification later added four cases (C1 to C4), found by reading alone. Each fault below keeps its failing case, its severity, the fix now in the design, and the test or run that covers it. "Pending" means that the part which would cover it is not built yet, and the case is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - In power-down with the clock running, the non-overlap generator kept toggling the phases and the strobe through the level shifters (about 0.6 µA at 3.6 V), and the start-up injected about 1 µA while the loop was off.
     - The controller's run output gates the clock glitch-free while clk is low, so the phases and the strobe stay low and the selects keep their state. The start-up is gated by pwr_on.
     - ``powerdown`` bench, clock toggling (row powerdown_current): 36.4 nA for the whole IP at ff_hot, schematic with bias_core extracted (``doc/notes/powerdown.md``)
   * - R2
     - serious
     - Integrator2 sampling in φ1 saw OTA1 in unity gain and integrated its offset (2 mV gives about 4 °C).
     - Integrator2 tracks OTA1 in φ2, opens with it and transfers in φ1. Its sampling capacitors are part of OTA1's φ2 load.
     - ``ota1_loop`` with integrator2, the comparator and bjt_core attached (98.0° worst, at ss_cold, schematic, run D of doc/notes/integrator1.md); ``conversion`` at tt (row reading_typical), which does not finish yet
   * - R3
     - serious
     - Chopping every 8 cycles gave a 64 µs period, so a two-phase mean could never settle within 1 % by 50 µs.
     - Chop toggles every 2 cycles (16 µs period), and the start-up bench averages over one period ending at t.
     - ``bias_startup`` at every corner: 17.2 µs at tt, schematic
   * - R4
     - serious
     - The 1:10 mirror ratio is the same in both chop phases, so its error does not cancel (about 400 µV at 3σ against ln 10).
     - The ratio is not chopped. The residual offset is taken against the measured current ratio, because a ratio error only scales the PTAT current and the trim removes it.
     - ``bias_offset`` (30 samples); ``model`` row accurate_error, −0.13 to +0.20 °C at tt, ss_cold and ff_hot without mismatch (model). The ratio error is not drawn in the model, since it only scales the PTAT current
   * - R5
     - serious
     - The DEM pointer changed at the falling edge, at the end of the φ1 sample, so a lead of 1 ns moved QL by 0.23 mV (about 0.8 °C).
     - Revised with the phase timing (T0). Every select passes a latch in switch_drivers that is transparent only while ``p1`` is high, and the controller moves the pointer and chop at the rising edge, one cycle after the decision, so no select moves while φ2 integrates or at a sampling edge.
     - ``logic_bench`` (unit and chop move only just after a rising edge); ``drivers`` row drivers_order (every select moves only while ``p1`` is high, the core swap only with ``p2d``): 0 at tt at the four supply points, schematic; ``conversion`` (reading rows)
   * - R6
     - serious
     - Fast-mode sinc² quantization (A of about 758 K) reaches 1.93 °C at the cold end, which broke the first draft's fast-reading rows.
     - sinc² is kept, α is retuned to 10.5, and the fast-reading rows are ±3.5 °C at every corner and ±2.5 °C at 27 °C.
     - ``conversion`` (rows reading_typical, reading_corners), which does not finish yet
   * - R7
     - serious
     - The controller stays on VDDD in power-down, and 65 flip-flops with 250 gates leak about 260 nA at 125 °C.
     - Taken in part at first, which eased the row. Replaced by V1.
     - see V1
   * - R8
     - minor
     - The °C figures used a generic BJT scale.
     - Figures recomputed from the kit's npn13G2 model.
     - ``make coefficients`` fit at tt
   * - R9
     - minor
     - Model and transistors can resolve one decision differently, which costs one count (0.74 °C) in fast mode.
     - The model takes the comparator offset, the reset state and the forced first bit from the design. The agreement row's budget is one count plus the model's error.
     - ``comparator_offset`` (30 samples, row comparator_offset): mean ± 3σ of −11.9 to +10.7 mV at tt against the 58 mV that may cost one count, schematic. The model takes the offset of its corner from the same bench, and the reset state and forced first bit from the controller (doc/notes/model.md). The agreement row is pending until the conversion bench calls the model
   * - R10
     - minor
     - After reset the comparator sees exactly 0 V in a noiseless simulation and can stay balanced.
     - The first decision after reset release is forced to 0, and the comparator's SR latch is reset by pwr_on.
     - ``logic_bench`` (the bench resolves the first strobe high and checks that sel_vbe stays 0); ``conversion`` does not finish yet
   * - R11
     - minor
     - An SC CMFB with Cs = Cc/4 leaves 21 % of its start error after 7 cycles.
     - The CMFB capacitors are precharged while int_rst is high.
     - ``conversion`` prints both integrators' common mode at window open (cm1_v, cm2_v), once it finishes
   * - C1
     - serious
     - The model bench fits only the bias and core, so OTA1's finite gain, charge injection and switch leakage (budgeted at ±0.3 °C) never reach the accurate-mode figure. A net 1.2 fC a cycle at ff_hot moves μ by 0.0018 (1.4 °C) while every fast-mode row still passes.
     - The model must take integrator1's net charge per ΔVBE and VBE cycle, at two output levels, and its leakage from a transistor run at each corner and temperature end.
     - ``model``: integrator1's charge from transistor runs at −40, 27 and 125 °C at each corner (doc/notes/model.md), row accurate_error −0.13 to +0.20 °C at tt, ss_cold and ff_hot (model)
   * - C2
     - serious
     - The supplies are independent, so VDDA 3.6 V with VDDD 1.08 V is allowed. A cross-coupled shifter whose NMOS sees 1.08 V must overpower a PMOS driven by 3.6 V, and one with a thin margin fails at the slow corner and −40 °C.
     - The shifters are sized for that pair, and the switch drivers are run at 3.0 and 3.6 V against 1.08 and 1.32 V at every corner.
     - ``drivers`` (rows drivers_levels, drivers_stuck and drivers_order, the project's own): every shifter toggles at all twelve supply and corner points, and the smallest gap is 2.75 ns at ss_cold, 3.6 V and 1.32 V (clean-clone CI run at 09e6ac7), schematic
   * - C3
     - serious
     - A rising en during a conversion has two readings. A controller that looks for en only when idle ignores it, and drdy then comes late with an accurate-mode result that the host scales as a fast one.
     - A rising en in any state aborts the conversion, samples mode again and restarts from wake-up with the decimator cleared. Since V1 a conversion ends when en falls, and every rising en starts from the power-on reset.
     - ``logic_bench`` (accurate aborted by fast, and fast aborted by accurate)
   * - C4
     - serious
     - drdy stays high for up to three clock cycles after en rises, so a host polling 1 µs later takes the old result as new.
     - drdy is low whenever en is low, since the controller is unpowered then, so a rising en always finds it low, and it stays low until the new result is registered.
     - ``logic_bench`` (drdy and result low while en is low, en raised at four clock phases)
   * - V1
     - serious
     - The power-down row counted the analog macro only. The controller leaked about 8 µA on VDDD at ff, 125 °C.
     - The controller runs from VDDC, switched by power_switch while en is high.
     - ``powerdown``, ``wakeup``, ``drivers``
   * - R12
     - minor
     - The plan took the bias offset against NF·VT·ln(I10/I1). The npn13G2 model's 1:10 ΔVBE exceeds that by about 345 µV (reverse Early effect and emitter resistance) with a perfect amplifier and a perfect pair, so the row read +345 µV for a loop whose own error is about ±35 µV.
     - Found in simulation. The bench now takes its reference from a copy of one side of the pair run at the measured currents of each phase, so the figure is what the loop adds to the model's own ΔVBE. The excess only scales the PTAT current, which the trim removes, and the fit of A and B contains it. The plan's figure is still printed (ideal_uv).
     - ``bias_offset`` (30 samples)

Second review: the phase timing
-------------------------------

The first whole-sensor run showed that the first timing could not be simulated in time (T0). The timing was revised, and one reader who had no part in the plan worked concrete cases through the revision with the specification and the plan only. The cases that held are below.

The old drivers row held a 40 ns window between the phases, in which the strobe and the select window were timed. That window has no function in the new timing, so the row drivers_levels now holds the smallest non-overlap gap at 1 ns, and the new row drivers_order counts every edge out of the order below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T0
     - serious
     - A 100 ns gap with the strobe and a select window timed inside it, built from seven RC delay stages, needed about 900 time points a clock cycle in the drivers alone. The fast conversion reached 126 µs in 50 minutes of CPU.
     - A non-overlap generator of gate delays with gaps of a few ns, the strobe rising once ``p2`` has fallen, every select through a latch transparent only while ``p1`` is high, pointer and chop at the rising edge, the core swap on ``p2d``, and a wake-up of 12 cycles.
     - ``drivers`` (gap_ns, order); conversion CPU in ``doc/runs.md``
   * - T1
     - serious
     - With run low the select latches were never written, so in power-down a latch could rest half-way and draw current, and the chop phase at the first pwr_on was unknown.
     - The select latches are cleared to sel_vbe 0, unit0 and chop 0 while pwr is low.
     - ``drivers`` row drivers_order (the latched outputs at their reset values in power-down); ``powerdown`` (row powerdown_current), see R1
   * - T2
     - serious
     - 20 minutes at about 100 ms a point allows about 150 points a cycle, while the revised cycle still holds about 30 separate edges.
     - Points a cycle and CPU a point are measured on a short whole-sensor run before the long one. One clock level shifter, the strobe and latch enables from existing phase nets, and unit and chop moving together.
     - conversion CPU table in ``doc/runs.md``
   * - T3
     - minor
     - A chop toggle passes its latch when ``p1`` rises and is sampled 2 µs later. A bias with a 1.4 µs time constant is still 4 % of the step off at that edge.
     - The bias current must be within 1 % of its step at the φ1 sampling edge after a toggle.
     - ``bias_startup`` (row bias_chop_settling, limit 1 %), with a 5:4 stand-in for a 3σ pair: 0.48 % at tt, 0.51 % at ss_cold and 0.47 % at ff_hot, extracted core. The first amplifier left 1.29 % at ss_cold, and its tail went from 1 to 2 µA (``doc/notes/ptat_bias.md``)
   * - T4
     - minor
     - In a noiseless run the comparator sees exactly zero during wake-up and at the first strobe after reset release, and with the strobe high for a whole φ1 it could sit half-way for 2 µs.
     - The strobe stays low and the SR latch stays reset while int_rst is high. The supply current is averaged over the sinc² window only.
     - ``drivers`` row drivers_order (the strobe low while ``rst`` is high); ``conversion`` (idd_ua over the window, comp_open_v at the first window cycle)

