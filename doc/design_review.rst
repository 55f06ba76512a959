Design review
=============

The plan was reviewed before design work started, by reviewers who saw only the
requirements and the plan, and again later from the plan and the specification
alone, and a third time from the netlists and waveforms of the first whole
modulator. Each row is a fault that could be shown with a concrete case. The
last column names the testbench or run that shows the fix holds. Rows 13 and 14
come from the second review and rows 15 to 22 from the third. Rows N1 to N8
come from a review of the charge and noise closure, which read the netlists,
the noise testbench and its attempt records, and reran the noise testbench and
an ideal loop. Row D10 comes from a review that ran the whole modulator on
transistors with a sine. Rows from P1 on come from later checks of the benches.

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
   * - 15
     - The noise estimate left the compensation out. Held in its charge state
       at tt and 85 C, path 1's source and sink make 5.2 pA/rtHz of
       differential noise current (24 pA/rtHz at 1 kHz) against 0.875 pA/rtHz
       of one 25 k R_D1 leg. Weighted by the share of time it reaches the
       virtual grounds, and with the kT/C of C_C, the estimate is near 105 uV.
     - serious
     - The noise testbench holds the core in its charge state, weights its
       plate noise by the highest change density of the ideal loop times the
       delay (0.76 x 0.5), adds kT/C_C and prints each part. The second
       op-amp is quieter and the PMOS reference leg runs at ratio one. The
       rows stay unmet (see doc/attempts/noise_fast-1.md to -3.md), mostly
       because of R_B's white noise mirrored into both charge sources.
     - noise at every corner (vn_fast_comp_uv, vn_fast_ktc_uv and the totals)
   * - 16
     - Path 2 follows VG2 four times harder than a plain resistor would. The
       R_D2 T has 123.5 kohm of transresistance but about 31 kohm of output
       resistance, so 1 % of path 2's charge moves with 1.24 mV on VG2.
     - serious
     - R_D2 is a plain bank of 25 k units from the full reference swing, with
       two small MIM capacitors a side that feed the charge held back by the
       poly capacitance straight to the virtual ground. That showed a 2 to 3 %
       shortfall of path 2's compensation, which the T had hidden. VG2 still
       carried opamp2's I C_C/(C2 gm1) error, so path 2's change cycles
       followed the first integrator's output. Opamp2 now has a 144/1 input
       pair and 0.95 pF of C_C, its loop crosses near 95 MHz and its offset
       sigma fell from 2.0 to 0.9 mV. Path 2 opens its window about 0.17 ns
       late through its own gates, its units are 0.75 % wider, and R_D2 has a
       rate switch a third the size of the others.
     - core charge2_err_pct at every point
   * - 17
     - The trapezoidal rule rings on path 2's port current, and gear moves
       charge2_err_pct at tt, eld 0.5, fast mode from 6.26 to 7.34 %.
     - serious
     - The core testbench runs gear, and charge meters integrate each side's
       current with the simulator's own method, because trapezoids over gear's
       sparse timepoints missed up to 1.5 %. The measured part runs at
       reltol 3e-4, since at 1e-3 the truncation-error control left the
       figures up to 0.55 % off. make convergence reruns one point with half
       the step and reltol 1e-4 throughout, which moved charge_err_pct by
       0.02 %. The loop testbenches run gear too, since the trapezoidal
       rule's error slipped loop_slow's bitstream to 0.211 FS.
     - core; loop_slow; make convergence (doc/crossings.md)
   * - 18
     - The dump leaves C_C at the virtual ground's differential error, about
       6.5 mV at tt, and a change cycle after a change delivers about 1.3 % of
       I.T less than an isolated one.
     - serious
     - The core testbench prints the charge of change cycles by direction and
       by whether the cycle before changed (four figures a path) over whole
       periods of a balanced 8-cycle pattern that holds every kind. The
       window now runs on delayed copies of CLK and of the DAC edge, and the
       start of every cycle clears C_C, so the residue is gone before a new
       window opens.
     - core charge1_rise_single_pct and the other class figures
   * - 19
     - In the fast mode path 1 is short in isolated changes too, by a fixed
       part near 1.2 % of I.T and a part near 2 % of the compensation charge.
     - moderate
     - The part that grows with the delay was the source node's 110 fF riding
       up with the plate, so each path parks on one switch a side and the
       PMOS steering switches are narrower. The fixed part was the window's
       own switching, so the window outlasts the DAC delay (0.44 to 0.57 ns at
       tt, from the xnor, the steering lines' closing edge and a 0.08 ns
       offset of the twin chains, row P2).
     - core at every corner
   * - 20
     - CI cost about 240 CPU-minutes, and the machine that runs CI may have
       two cores and 120 minutes.
     - moderate
     - One transient a deck with three trims by alter and resume, an
       eight-stage delay line, an 8-cycle core pattern, KLU and device bypass
       in every transient testbench, loop trims at trtol 20 and loop
       measurements at trtol 10, the second delay line off after the trims,
       and hand-drawn drivers outside the control generator. The planted fault aims at one charge point of its own row
       (charge_error_typical) instead of all 18. .ci/run prints the CPU time
       of its runs, 118.3 CPU-minutes on 6f97cad and 106.1 on 56b1d8c,
       within the 120 the project allows by no more than the machine's own
       scatter.
     - .ci/run
   * - 21
     - Goals on eld_frac and charge_skew_pct saw no figure, because goals read
       specification rows alone.
     - moderate
     - Every loop and core deck stops with an error when the delay it reached
       is more than 0.02 of a period from its target. The skew goes to the
       model through the class figures. The goals are gone.
     - every loop and core run
   * - 22
     - reset_clear_dump and ratesw_slow_edge stood in the list of unmet
       figures but are not figures.
     - minor
     - Both are described as known behaviour in the README, with their reason.
     - README
   * - N1
     - The noise testbench weighted the charge sources' plate noise by the
       change density times the delay at its in-band density. The charge of a
       cycle is (I_C + i_n) times the window times s_k = y_k - y_(k-1), and
       s_k has no power in band, so flicker and the bias chain's low-frequency
       noise were counted about twenty times over (path 1 read 126.9 uV where
       the folded figure is 59.6 uV, tt, fast).
     - serious
     - The post of the noise testbench weights the plate density averaged
       over the change spectrum of the ideal loop (the worst of 123 DC levels
       and RC products) and prints the old in-band rule beside it, not
       counted. tests/test_folding.py holds the folding to known answers:
       white noise comes back at density times delay, 1/f noise with a 1 MHz
       corner 23 dB below the rule.
     - noise at every corner; tests/test_folding.py
   * - N2
     - The kT/C_C term carried one residue into the next change cycle. The
       clear runs every cycle, so a change cycle delivers its clear residue
       less its dump residue, independently: 16 rho kT C_C f_s rather than
       8 kT C_C f_s b, about 1.5 times the power.
     - serious
     - The corrected term, with C_C as measured at the corner.
     - noise vn_fast_ktc_uv and vn_slow_ktc_uv
   * - N3
     - ngspice integrates .noise on its own grid, and 40 points a decade read
       142.5 uV where 400 read 135.1 uV.
     - moderate
     - Every band integral runs on 200 points a decade.
     - noise
   * - N4
     - The noise rows were called out of reach with R_B as the main term.
       Device by device R_B is 11.7 uV folded, and the corrected total is near
       80 uV fast and 104 uV slow at tt, which a loop at a third of the
       impedance can meet.
     - serious
     - signoff/pending gives the corrected figures and their cause. The fix is
       the rescale that follows: R_IN and R_D1 near 8.3 k, C1 near 36 pF,
       C_C three times larger, charge currents set by degeneration resistors
       under cascodes, bias lines filtered near 200 kHz and a larger input
       pair in op-amp 1.
     - noise; power; the charge rows on the extracted core (after the rescale)
   * - N5
     - The loop filter misses on its own: with noiseless charge sources it
       leaves about 60 uV at ss in the fast mode (resistors 39.9 uV, kT/C_C
       38.4 uV, op-amp 1 through a noise gain of 2.09).
     - serious
     - As N4, the impedance of the whole loop comes down in the rescale.
     - noise vn_fast_filter_uv and vn_fast_ktc_uv (after the rescale)
   * - N6
     - In the slow mode the charge units run at a quarter of the current in
       weak inversion, and their white noise reads 46.7 uV against 38.6 uV in
       the fast mode.
     - moderate
     - As N4, degeneration switched with RATE keeps the units' drop in the
       slow mode.
     - noise vn_slow_comp_uv (after the rescale)
   * - N7
     - A separate agreement bench ran the transistor loop a second time at
       three corners only to compare its mean with the model, about 45
       CPU-minutes.
     - moderate
     - loop_fast is a command bench that runs the loop deck and then the model
       at the same corner with the fast-mode parameters of its own block runs,
       and prints mean_gap and the change share of both bitstreams.
     - loop_fast at every corner
   * - N8
     - The RC corners leave the SNDR rows little margin: an ideal loop with
       these coefficients peaks near 56.6 dB at ss (RC products 1.265 of
       nominal) before any circuit effect.
     - moderate
     - The model bench runs at every corner with every circuit effect in, from
       the block runs at that corner. It meets 56 dB at every corner, with
       56.71 dB at ss in the fast mode, and the capacitor trim held in reserve
       is not built. With noise seeds 1 to 8 one seed of the fast mode at ff
       reads 55.55 dB.
     - model sndr_fast and sndr_slow at every corner; make seeds (doc/seeds.md)
   * - D10
     - With a sine the transistors read under the model: each dump leaves C_C
       at the first virtual ground, which follows the input.
     - serious
     - Model ends dumps there; op-amp 1 at twice its crossing.
     - make sndr (doc/sndr_record.md)
   * - P1
     - pm_cmfb was read through the CMFB reference, which no longer acts like
       the sensed input; a break at cmc reads 44.2 degrees at ff.
     - serious
     - Break at cmc by Tian's injections; 8 x 8 um MIM across R_D.
     - stab (pmcm_min, pmcm_reference)
   * - P2
     - At ss path 1's charge window outlasted the DAC delay by 1.1 to 1.3 ns,
       because its CLK and D chains did not match; charge_error read 6.33 %
       at delay 0.1.
     - serious
     - Twin chains with equal tap loads.
     - core (window figures, charge_error)
