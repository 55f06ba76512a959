Design review
=============

The plan was reviewed before design work started, by reviewers who saw only the
requirements and the plan, and again later from the plan and the specification
alone. Each row is a fault that could be shown with a concrete case. The last
column names the testbench or run that shows the fix holds. Rows 13 and 14 come
from the second review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The dump time constant ignored the virtual ground. With C1 = 6 pF and a
       60 MHz loop, integrator 1's input is about 440 ohm, above R_C, and an
       8.6 pF C_C dumps with a 10 ns time constant, leaving 16 to 24 % of its
       charge at the next edge at half a period.
     - serious
     - C1 of 12 pF, C_C1 of 1.6 pF charged to about 0.4 V, loop UGF aimed at
       70 MHz, dump settling counted with the virtual-ground impedance.
     - core at eld 0.5 on both real integrators; stab with the dump closed
   * - 2
     - C_C was charged from the references through a resistor. The exponential
       loses 3.5 % of the NRZ charge at half a period at tt and 5 % at ff.
     - serious
     - Steered PMOS sources and NMOS sinks mirrored from IB3, which the
       testbench makes from VREFP - VCM across a kit res_high_po resistor, so the
       charge current follows the DAC resistors.
     - core at eld 0.1, 0.3 and 0.5 at every corner
   * - 3
     - With a 50 % clock the binding delay of half a period falls on the falling
       edge, where the charge window closes and the clear switch opens; a
       decision 150 ps late clears 5 % of the charge.
     - serious
     - CLK is high for 65 % of the period.
     - core at eld 0.5 and 0.6; loop_fast
   * - 4
     - T stayed high past the rising edge after a change cycle until a flop and
       the XOR switched, so alternating decisions lost 3 to 7 % of the charge.
     - serious
     - QO follows D while CLK is low; TR holds T through the low phase and
       DMP = T or (TR and not CLK) keeps the dump until the next rising edge.
     - core with alternating decisions and runs; logic bench (not built yet)
   * - 5
     - One C_C fed both integrators, joining their virtual grounds through about
       0.7 kohm; a 2 mV offset difference moved 3.7 to 6.7 % of the charge. The
       core testbench left integrator 2 out.
     - serious
     - One C_C per path with its own current and dump switch; the core testbench
       carries both real integrators.
     - core; charge_error_mismatch
   * - 6
     - Switches at VCM at ss, 1.62 V, -40 C barely conduct; an NMOS there is
       off and a transmission gate's resistance rises about sevenfold.
     - serious
     - LVT PMOS with its well tied to the virtual-ground side in every rate
       switch, and LVT transmission gates sized at ss for the dump and clear
       switches. Every resistor bank has the same rate switch.
     - core and loop_fast at ss
   * - 7
     - The integrator swings failed +-0.6 V at the fast corner (0.83 V and
       0.85 V at 0.25 FS DC with the first scaling).
     - serious
     - State scaling near 0.14 and 0.037 with C1 = 12 pF and C2 = 6 pF; about
       0.37 V and 0.17 V at 0.25 FS DC in the ideal loop at the low-RC extreme.
     - loop_fast int1_swing and int2_swing at every corner
   * - 8
     - With every integrator gain at 1.31 times nominal (the fast corner's RC
       products) the ideal loop peaks at 54.8 dB.
     - serious
     - Nominal RC products above the ideal coefficients, so the RC extremes stay
       above 56 dB (retuned with row 14).
     - model sndr_fast and sndr_slow (not built yet)
   * - 9
     - A clean CI pass needed about 200 CPU minutes, and planted faults that
       rerun the loop 470 more.
     - moderate
     - Rows with samples run at typical only; planted circuit faults aim at the
       short core bench; CI wall time is recorded in the README.
     - .ci/run wall time
   * - 10
     - The comparator had 2 ns to resolve 1 mV while the delay budget gave
       comparator and latch 1.5 ns.
     - moderate
     - 1.2 ns at ss for the comparator and 0.3 ns for the latch.
     - eld_frac of the loop and core benches at ss
   * - 11
     - The dump current peak into C1 can exceed opamp1's output bias.
     - moderate
     - The output stage is biased above the dump current.
     - stab with the dump closed; loop_fast int1_swing
   * - 12
     - With QO and TR as flops on the falling edge, TR's old value lasts one
       clock-to-output delay, which leaves a clear pulse in a change cycle and
       a dump pulse in a cycle without change.
     - serious
     - QO and TR are latches, transparent while CLK is low and high.
     - core with both patterns; logic bench (not built yet)
   * - 13
     - A charge of +1.01 after a rising decision and -0.99 after a falling one
       passes the 5 % row, but the extra 0.01 per change follows the density
       of changes and gives a second harmonic near -50 dB for a 0.7 FS tone.
       A model with one charge-against-delay curve cannot see it.
     - serious
     - The core testbench reports the signed charge of rising and falling
       decisions apart (charge1_rise_pct, charge1_fall_pct and their mean,
       charge1_skew_pct, likewise for path 2); the model must apply them by
       direction.
     - core; model (not built yet)
   * - 14
     - With an extra 23 % of compensation on path 2 (epsilon = 0.23), a change
       cycle at half a period delivers 123 % of path 2's NRZ charge, and the
       charge row measured path 1 alone.
     - serious
     - Epsilon is zero, so both paths restore exactly the lost area. The RC
       products are now 33 % above the ideal coefficients, which keeps the ideal
       loop at 58 to 60 dB over the RC spread. charge_err_pct is the worse of
       the two paths against its own NRZ charge.
     - core charge_err_pct; model (not built yet)
