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
     - ``powerdown`` bench, clock toggling (row powerdown_current): 27.2 nA at ff_hot, schematic
   * - R2
     - serious
     - Integrator2 sampling in φ1 saw OTA1 in unity gain and integrated its offset (2 mV gives about 4 °C).
     - Integrator2 tracks OTA1 in φ2, opens with it and transfers in φ1. Its sampling capacitors are part of OTA1's φ2 load.
     - ``ota1_loop`` with integrator2's capacitors attached (90.5° worst, schematic); ``conversion`` at tt (row reading_typical), which does not finish yet
   * - R3
     - serious
     - Chopping every 8 cycles gave a 64 µs period, so a two-phase mean could never settle within 1 % by 50 µs.
     - Chop toggles every 2 cycles (16 µs period), and the start-up bench averages over one period ending at t.
     - ``bias_startup`` at every corner: 17.2 µs at tt, schematic
   * - R4
     - serious
     - The 1:10 mirror ratio is the same in both chop phases, so its error does not cancel (about 400 µV at 3σ against ln 10).
     - The ratio is not chopped. The residual offset is taken against the measured current ratio, because a ratio error only scales the PTAT current and the trim removes it.
     - ``bias_offset`` (30 samples); the model's accuracy row is pending
   * - R5
     - serious
     - The DEM pointer changed at the falling edge, at the end of the φ1 sample, so a lead of 1 ns moved QL by 0.23 mV (about 0.8 °C).
     - Every front-end select changes only in the gap after φ2, latched there by switch_drivers. The controller computes the pointer and chop for the next cycle at the falling edge.
     - ``logic_bench`` (unit and chop move only at the falling edge), ``drivers`` (latch window 52 to 81 ns after the rising clock edge at tt); ``conversion`` does not finish yet
   * - R6
     - serious
     - Fast-mode sinc² quantization (A of about 758 K) reaches 1.93 °C at the cold end, which broke the first draft's fast-reading rows.
     - sinc² is kept, α is retuned to 10.5, and the fast-reading rows are ±3.5 °C at every corner and ±2.5 °C at 27 °C.
     - ``conversion`` (rows reading_typical, reading_corners), which does not finish yet
   * - R7
     - serious
     - The controller stays on VDDD in power-down, and 65 flip-flops with 250 gates leak about 260 nA at 125 °C.
     - Taken in part. The row counts the transistor-level blocks, the controller stays under 70 flip-flops (56 in a generic Yosys synthesis), and its standby leakage goes beside the row in the datasheet.
     - Pending (logic flow power report, datasheet)
   * - R8
     - minor
     - The °C figures used a generic BJT scale.
     - Figures recomputed from the kit's npn13G2 model.
     - ``make coefficients`` fit at tt
   * - R9
     - minor
     - Model and transistors can resolve one decision differently, which costs one count (0.74 °C) in fast mode.
     - The model takes the comparator offset, the reset state and the forced first bit from the design. The agreement row's budget is one count plus the model's error.
     - Pending (model)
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
     - Pending (model_charge_errors)
   * - C2
     - serious
     - The supplies are independent, so VDDA 3.6 V with VDDD 1.08 V is allowed. A cross-coupled shifter whose NMOS sees 1.08 V must overpower a PMOS driven by 3.6 V, and one with a thin margin fails at the slow corner and −40 °C.
     - The shifters are sized for that pair, and the switch drivers are run at 3.0 and 3.6 V against 1.08 and 1.32 V at every corner.
     - ``drivers`` (rows drivers_levels and drivers_stuck, the project's own): every shifter toggles and the smallest gap is 71 ns at tt, schematic
   * - C3
     - serious
     - A rising en during a conversion has two readings. A controller that looks for en only when idle ignores it, and drdy then comes late with an accurate-mode result that the host scales as a fast one.
     - A rising en in any state aborts the conversion, samples mode again and restarts from wake-up with the decimator cleared.
     - ``logic_bench`` (accurate aborted by fast, and fast aborted by accurate)
   * - C4
     - serious
     - drdy stays high for up to three clock cycles after en rises, so a host polling 1 µs later takes the old result as new.
     - drdy is cleared as soon as en rises (an en-clocked request flag against its acknowledge) and stays low until the new result is registered.
     - ``logic_bench`` (drdy sampled 1 ns after en at four clock phases)
   * - R12
     - minor
     - The plan took the bias offset against NF·VT·ln(I10/I1). The npn13G2 model's 1:10 ΔVBE exceeds that by about 345 µV (reverse Early effect and emitter resistance) with a perfect amplifier and a perfect pair, so the row read +345 µV for a loop whose own error is about ±35 µV.
     - Found in simulation. The bench now takes its reference from a copy of one side of the pair run at the measured currents of each phase, so the figure is what the loop adds to the model's own ΔVBE. The excess only scales the PTAT current, which the trim removes, and the fit of A and B contains it. The plan's figure is still printed (ideal_uv).
     - ``bias_offset`` (30 samples)
