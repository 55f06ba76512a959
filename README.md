# almond-track: second-order CT delta-sigma modulator on SKY130

A second-order, 1-bit continuous-time delta-sigma modulator for the baseband of a
low-IF receiver, on the sky130A kit with 1.8 V devices (1.62 to 1.98 V, -40 to 85 C).
It runs at 32 MHz for a 500 kHz channel and at 8 MHz with a quarter of the bias for
a 125 kHz channel, both at an oversampling ratio of 32, with a full scale of +-1 V
differential. Its quantizer and DAC delay is half a clock period, and ELD tracking
compensation puts back the feedback charge that the late DAC edge loses.

## Block diagram

```
          R_IN           C1                R_12          C2
 INP/INN --/\/\--+---||---+        +--------/\/\--+---||---+
                 |        |        |              |        |
                 +-[opamp1]--------+              +-[opamp2]-----+---> StrongARM --> SR latch --> Q
                 |   ^                            |   ^          |        ^
    R_G (T) <----|---|----------------------------|---|----------+       CLK
                 |   |                            |   |
  rdac: R_D1 ----+   |                 R_D2 ------+   |         Q --> delay line (testbench) --> D
  ccnet: C_C1, R_C1 -+                 C_C2, R_C2 ----+         D --> rdac, control generator (clg)
                                                                clg --> ccsw: charge, dump, clear
```

## Results

The figures below come from one run of `.ci/run` on commit 65a33d0, in a clean
clone with an empty HOME (`signoff run signoff/qcore.toml` and
`signoff run signoff/ctdsm.toml`).
The quantizer and compensation core (qcore) is simulated from its extracted
layout in every bench that holds it. The op-amps, the DAC, ccnet and the loop
filter are schematics with estimated wire loads. Corners are tt (1.8 V, 27 C),
ss (1.62 V, -40 C, high R and C) and ff (1.98 V, 85 C, low R and C). The noise
figures are estimates from .noise of the schematic at 85 C, with the
compensation's plate noise folded by the spectrum of the change sequence and
kT/C_C counted per change cycle. The SNDR rows come from the real-number model
with the block parameters that the model bench simulates at each corner. Every
loop and core run reached its delay within 0.02 of a period, or it would have
stopped with an error. The datasheet (doc/datasheet.md) gathers the same figures
with the pins, operating conditions, curves and known limitations.

| Row | Limit | tt | ss | ff | Source | Met |
|---|---|---|---|---|---|---|
| bit_mean (fast, 0.25 FS) | 0.22 to 0.28 FS | 0.242 | 0.250 | 0.242 | extracted core | yes |
| int1_peak | 0.6 V | 0.319 | 0.249 | 0.412 | extracted core | yes |
| int2_peak | 0.6 V | 0.147 | 0.105 | 0.213 | extracted core | yes |
| slow_mean | 0.22 to 0.28 FS | 0.242 |  |  | extracted core | yes |
| power_fast | 6 mW | 4.72 |  |  | extracted core | yes |
| power_slow | 1.6 mW | 1.20 |  |  | extracted core | yes |
| charge_error, worst of eld 0.1/0.3/0.5, both modes | 5 % | 4.42 | 4.53 | 6.95 | extracted core | no, 1 of 18 points |
| charge_error_mismatch, fast mode, 8 samples, eld 0.1 and 0.5 | 5 % | 4.51 |  |  | extracted core | yes |
| charge_error_eld60 (stretch) | 5 % | 2.98 | 87.2 | 2.48 | extracted core | no |
| charge1_error (qcore alone, own row) | -1.5 to 6.5 % | 1.11 | 0.02 | 0.80 | extracted core | yes |
| noise_fast (estimate) | 50 uV | 78.8 | 87.8 | 70.0 | schematic | no |
| noise_slow (estimate) | 50 uV | 101.0 | 109.6 | 92.0 | schematic | no |
| pm_int1 (fast) | 55 deg | 69.5 | 76.2 | 63.8 | schematic | yes |
| ugf_int1 (fast) | 60 MHz | 159.0 | 184.7 | 145.8 | schematic | yes |
| pm_int1_slow | 55 deg | 60.5 | 65.2 | 57.7 | schematic | yes |
| pm_int2 (worse mode) | 55 deg | 63.7 | 68.9 | 60.4 | schematic | yes |
| pm_cmfb (worst loop, break at cmc) | 45 deg | 64.3 | 69.0 | 57.3 | schematic | yes |
| sndr_fast, peak over level | 56 dB | 57.95 | 56.71 | 57.51 | model | yes |
| sndr_slow, peak over level | 56 dB | 58.77 | 57.44 | 58.33 | model | yes |
| sndr_fast_stretch | 59 dB | 57.95 | 56.71 | 57.51 | model | no |
| sndr_slow_stretch | 59 dB | 58.77 | 57.44 | 58.33 | model | no |
| model_gap (loop_fast.mean_gap) | 0.02 FS | 0.0093 | 0.0020 | 0.0082 | model against extracted core | yes |
| logic_bench, failed checks | 0 | 0 | | | Icarus, kit-cell netlist | yes |
| logic_reset, unknown outputs | 0 | 0 | | | Icarus, kit-cell netlist | yes |

Each SNDR figure is the model's peak over six levels with noise seed 1.
Rerun with seeds 1 to 8 on the same block parameters (doc/seeds.md, `make seeds`
on the model folders of the CI run of bdff12c, whose figures are the same), one
seed of the fast mode at ff falls under 56 dB (55.55 dB, seed 7). Everywhere else the peak stays above 56 dB, and
its lowest readings are 56.35 dB at ss in the slow mode and 56.71 dB at ss in
the fast mode, so the margin of both SNDR rows is under 1 dB at ss and ff.

The whole modulator has also been run on transistors with a sine, outside CI
(`make sndr`, doc/sndr_record.md, runs of commit 9008141, before the twin window
chains and C_D, and not run since). With a -3 dBFS sine at tt it reads 56.57 dB in the fast mode
and 53.21 dB in the slow mode, pooled over its tones, so the slow mode fails
56 dB at that level. One record of 2048 decisions scatters by about 1 to 2 dB.
The model on the same records reads 55.97 +- 0.99 dB and 55.18 +- 1.53 dB over
noise seeds 1 to 8.

bit_mean_tt, the same figure held at tt alone, reads 0.242. The drawn core passes
KLayout's and Magic's DRC and matches ip/qcore.spice in LVS. It is 557.9 x
55.1 um (30,753 um2) with 2.81 pF of extracted wiring capacitance. Both planted
faults of signoff/qcore.toml are caught by its row: path 1's charge current at
IB3 instead of 2 IB3 reads -49.2 to -50.2 %, and the layout fault (the via2 of
one path 1 sink unit left out) -3.8 to -5.2 %.

The core testbench also prints, per path, the mean charge of each kind of change
cycle. At tt, at ss and at the missed point they read as follows (percent of
the NRZ charge, same run).

| Point, path | Rise, single | Rise, after a change | Fall, single | Fall, after a change |
|---|---|---|---|---|
| tt, delay 0.5, fast, path 1 | 98.81 | 98.65 | -98.70 | -98.78 |
| tt, delay 0.5, fast, path 2 | 100.47 | 99.74 | -99.32 | -99.24 |
| ss, delay 0.1, fast, path 1 | 102.63 | 102.58 | -103.06 | -102.97 |
| ff, delay 0.5, slow, path 2 | 106.95 | 106.60 | -105.38 | -104.40 |

Charge_error misses at one of its eighteen points: the slow mode on path 2 at
ff, delay 0.5 (6.95 %), where path 2 puts back too much, more with the delay.
The fast mode at ss reads 4.53, 2.33 and 3.72 % at delays 0.1, 0.3 and 0.5.
doc/failures.md and the attempt records give the terms that are left. At a delay
of 0.6 of a period (stretch) the compensation holds at tt and ff but breaks down
at ss, where the delay chains push the window past the falling clock edge.

## How it works

Two fully differential active-RC integrators form a CIFB loop. The NRZ resistor DAC
feeds the decision back into both virtual grounds, and a resistive T from the second
integrator's output into the first one's input places the NTF zeros near the band
edge over root three. A StrongARM comparator samples the second integrator at the
rising CLK edge. Its decision leaves at Q, passes the delay line, and returns at D,
where it drives the DAC and the control generator.

While the delay lasts, the DAC still applies the old decision. In a cycle where the
decision changes, each path therefore loses the area 2 I_DAC t_d. Each path has a
floating capacitor C_C that a steered PMOS source and NMOS sink charge at twice the
DAC current for as long as the window (CLK high, decision not yet changed) is open.
When D arrives, the dump switches connect C_C through R_C to that path's virtual
grounds until the next rising edge, which restores exactly the lost charge. Both
paths restore exactly the lost area (no extra charge on path 2).

The window runs on copies of CLK and of the DAC edge that a chain of loaded kit
inverters delays by about 1.2 ns. The first part of every cycle is then free for a
short clear of C_C, which removes what the last dump left on it (the virtual
ground's differential error at the end of the dump), so a change that follows a
change starts from the same state as any other. A cycle without a change clears
C_C as well, while CLK is low.

| Coefficient | Ideal | Realised by (fast mode, per side) |
|---|---|---|
| a1, outer feedback | 1 | R_IN = R_D1 = 25 k, C1 = 12 pF |
| a2, inner feedback | 1.5 | R_D2 = 125 k (five 25 k units), C2 = 6 pF |
| c1, interstage | 1 | R_12 = 26.04 k |
| g, resonator | 0.0032 | T network (40 k, 161.6 k to VCM, 200 k), 289.5 k effective |
| RC products | | 33 % above the ideal coefficients |

Every bank switches by four with RATE, so each RC product times the clock rate is
the same in both modes. The rate switch sits at the virtual-ground end of every bank.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| INP, INN | input | VCM +- 0.5 V at full scale | analog input |
| VREFP, VREFN | input | 1.4 V, 0.4 V | DAC references |
| VCM | input | 0.9 V | common-mode reference |
| IB1, IB2 | input | 20 uA fast, 5 uA slow, into the pin | op-amp bias |
| IB3 | input | (VREFP - VCM)/R_B into the pin, R_B = 25 k fast, 100 k slow | compensation current reference. R_B is a res_high_po of w = 1 um on the same die, like the DAC's units, so that IB3 follows the DAC current. A fixed current fails the charge rows at the resistor corners. |
| CLK | input | 32 or 8 MHz, 65 % high | sampling clock. Run CLK while the supplies come up. With CLK stopped both integrators rail, and the loop then needs more than 32 cycles to recover. |
| RATE | input | 1 fast, 0 slow | selects the resistor banks |
| RST_N | input | low active | clears the control generator |
| Q | output | logic | decision, to the delay line |
| D | input | logic | delayed decision, to DAC and control generator |
| VDDA, VSSA, VDDD, VSSD | supply | 1.62 to 1.98 V | tied in the testbenches |

## Blocks

| Block | File | Contents |
|---|---|---|
| opamp1 | ip/opamp1.spice | two-stage Miller, LVT NMOS input pair, resistive CMFB, bias from IB1; an output stage at 38 x IB a side and 0.9 pF of Miller capacitance put its open-loop crossing near 200 MHz, so that its virtual ground stays small for the signal current; a MIM across the CMFB error amplifier's degeneration gives the CM loop its phase margin |
| opamp2 | ip/opamp2.spice | the same topology, bias from IB2, a 144/1 input pair and 0.95 pF of Miller capacitance so that its loop crosses near 95 MHz and VG2 stays small, weak anti-lock pull-downs |
| strongarm | ip/strongarm.spice | StrongARM comparator |
| srlatch | ip/srlatch.spice | push-pull SR latch with keeper, after low-threshold input inverters |
| clg | ip/clg.spice | control generator of sky130_fd_sc_hd cells, with a replica of the DAC driver on D and two MIM-loaded inverter chains that delay the window |
| ccsw | ip/ccsw.spice | cascoded unit mirrors from IB3, steering switches with one park switch a side, dump and clear switches for both paths, hand-drawn local drivers; path 2 has its own gates that open its window about 0.17 ns late at tt, and its park gates take the outputs of its steering gates |
| qcore | ip/qcore.spice, layout/qcore.py | strongarm, srlatch, clg and ccsw, drawn (see below) |
| ccnet | ip/ccnet.spice | C_C1 = 1.6 pF, C_C2 = 0.32 pF (kit MIM), R_C1 and R_C2 (res_high_po) |
| rdac | ip/rdac.spice | NRZ resistor DAC for both paths with rate banks, R_D2 as a plain bank of 25 k units with MIM feed-forward for its poly delay and a rate switch a third the size of the others, hand-drawn gate driver |
| ratesw | ip/ratesw.spice | rate switch used by every resistor bank |
| ctdsm | ip/ctdsm.spice | banks, C1, C2, integrator networks, loop filter and top level |

The control generator follows these equations, with QO and TR as latches cleared
by RST_N. DLD is D after a kit-cell copy of the DAC's gate driver and a delay chain,
and CLKD is CLK after an equal chain. CK_B and CK_C are taps of the CLK chain, so
CK_C stays high for about 0.9 ns after CLK rises.

| Signal | Equation |
|---|---|
| QO | DLD while CLKD is low |
| T | DLD xor QO |
| TR | T while CLKD is high |
| CHP, CHN | CLKD and not T, and not QO or QO |
| DMP | T or (TR and not CLK) |
| CLR | (CLK and CK_C and not T) or (not CK_B and not CLKD and not TR and not T) |

The DLD and CLKD chains are twins, with the same cells, the same MIMs and the
clock taps' own gates as stand-in loads on the D taps, so their delays track over
corners. Only the two middle D taps carry slightly larger MIMs (2.55 um against
2 um), about 0.08 ns at tt and 0.18 ns at ss. With the xnor and the steering
lines' closing edge, path 1's window outlasts the DAC delay by 0.44 to 0.57 ns at
tt and 0.77 to 0.84 ns at ss, the same at every delay. That excess returns the
charge that the window's own switching and the cleared residue would otherwise
cost. Because T is part of CLR, CLR stays low during reset with D high, while DMP
is on.

## Layout of the core

![qcore layout](doc/qcore_layout.png)

The quantizer and compensation core is drawn by `layout/qcore.py` with klayout.db
into `build/gds/qcore.gds` (`make layout`, about 3 s). The script reads the
flattened netlist of ip/qcore.spice, so a change of a device size or a connection
is drawn again by the same command, and LVS compares the drawing with the very
netlist it came from. The drawn block is 582 x 52 um.

Devices sit in two rows of groups that face a wiring channel between them. Each
group holds devices of one kind on one bulk net inside its own tap ring, with
the gate, source and drain of every device brought out on met1 straps across the
device. Every pin gets its own met2 stub straight into the channel, where each net
has a met3 track on the side of each row that it reaches. A net on both sides has
a met4 jumper between its two tracks. Short nets take the tracks next to the rows,
so their stubs stay short. The control generator's gates are the kit's own
sky130_fd_sc_hd cells, copied from the kit's GDS and placed in one row with taps.
Each port is labelled on its met3 track.

| Matching and isolation | How it is drawn |
|---|---|
| Charge units of ccsw | NMOS and PMOS units each in one common-centroid row, with a dummy unit at each end |
| StrongARM input pair and cross-coupled pairs | each device split in two halves, placed ABBA |
| Dump and clear switches of both plates | mirror order within their groups |
| Plates and dump ends | each pair (ca and cb, da and db) on neighbouring tracks of equal length with an empty track on either side |
| CLK and D delay chains | twins interleaved stage by stage, each MIM load placed over its own inverter, the D chain's stand-in gates (an o41ai_1 and a nand3_1, as on the CLK taps) beside the clear gates |
| Digital ground | the latch and the standard-cell row sit on their own substrate region (81/53), tied to VSSD |

signoff/qcore.toml signs the drawn core off on its own. It runs KLayout's and
Magic's DRC, LVS by netgen against ip/qcore.spice, the C-only extraction, and one
row of the project's own on the testbench bench/qcore_charge.sp. That bench
drives the extracted core with a real clock, reset and D edge at half a period,
the real ccnet and its virtual grounds held at VCM through 200 ohm, and prints
the path 1 charge of one rising change against twice IB3 times the delay from
CLK to D (charge1_err_pct, signed). The row holds it between -1.5 and 6.5 %.
The surplus at tt comes from the window closing on the copy of the DAC driver
rather than on D itself. Every bench of signoff/ctdsm.toml that holds qcore
simulates the same extracted netlist, and the estimated wire loads are gone from
the core's subcircuits.

## Testbenches

| Bench | Deck | What it does | Figures |
|---|---|---|---|
| loop_fast | bench/loop_fast.py (command) running bench/loop_fast.sp | whole modulator, 32 MHz, 0.25 FS DC through 100 ohm, supply ramp, RST_N after the ramp, 32 settling and 256 measured cycles; then the blocks at the same corner (bench/model_blocks.sp, the core at delay 0.5, noise) and the model with the same input over 4096 cycles | bit_mean, int1_peak, int2_peak, power_mw, eld_frac, change_share, and the model's model_bit_mean, model_change_share and mean_gap (the difference of the two means) |
| loop_slow | bench/loop_slow.sp | the same deck at 8 MHz, RATE low, a quarter of the bias | bit_mean, power_mw, change_share |
| core | bench/core.sp, bench/core_post.py | rdac, qcore, ccnet and the loop filter, with the comparator driven by a balanced 8-cycle pattern (1 1 0 0 0 1 0 1) that holds every kind of change; charge per cycle from charge meters on the DAC and compensation ports, over one whole pattern period | charge_err_pct (worse path), charge1/2_err_pct, and per path the mean signed charge of rising and falling changes, each split by whether the cycle before changed (charge1_rise_single_pct, charge1_rise_repeat_pct, charge1_fall_single_pct, charge1_fall_repeat_pct), and the DAC delay with each path's window against it (dac_delay_ns, window1_excess_ns, window2_excess_ns and their rising and falling parts) |
| stab | bench/stab.sp | loop gain of each integrator by double injection at the op-amp inputs, both modes, dump open and closed; each CMFB loop broken at cmc by Tian's two injections, checked on a reference loop of known margin | pm1_fast, ugf1_fast_mhz, pm1_slow, pm2_min, pmcm_min, pmcm_reference |
| qcore_charge | bench/qcore_charge.sp (signoff/qcore.toml) | the drawn core alone with ccnet, a real clock and reset, D driven half a period after CLK, rising in cycle 8 and falling in cycle 10, virtual grounds held at VCM through 200 ohm | charge1_err_pct (path 1, rising change, against 2 IB3 times the CLK to D delay), charge1_fall_err_pct, q1_fc, ib3_ua, td_ns |
| noise | bench/noise.sp, bench/noise_post.py | .noise of the loop filter and DAC with the switches held, DC held by inductors across C1 and C2, 200 points a decade; the compensation core held in its charge window, its plate noise folded by the change spectrum of the ideal loop, and kT/C_C per change cycle | vn_fast_uv, vn_slow_uv and their parts (estimates) |
| model | bench/model_bench.py (command) | the blocks at the corner in both modes (op-amp gain and bandwidth, R and C of the loop filter, the core's change-cycle charges at delay 0.5, the noise bench), then the real-number model in Icarus at six input levels from -6 to -1 dBFS, 2^14 cycles each | sndr_fast_db, sndr_slow_db (peak over level), the block parameters |
| sndr_fast, sndr_slow | bench/sndr_record.py (command, outside CI, in bench/sndr.toml) running bench/sndr.sp | whole modulator with a -3 dBFS sine through 100 ohm a side, the clock running during the supply ramp, 2048 decisions after 64 cycles, tones 7, 10 and 14 (fast) or 7 and 10 (slow), breakpoints around the DAC edge; then the blocks at the same corner and the model on the same records with noise seeds 1 to 8 | SNDR of each record and pooled, the model's pooled mean, spread and lowest, and per record the harmonics, the loop delay of each edge direction and the first integrator's in-band input split into terms (doc/sndr_record.md) |
| logic | bench/logic.py (command, no corner) | the control generator's kit-cell netlist (written from ip/clg.spice by bench/clg_netlist.py) against model/clg.sv in Icarus, seeded decisions, delays 0.1 to 0.6 of a period in both modes, resets mid-sequence; a reset test from unknown latch states | failures, unknown_outputs |

In every loop and core deck the delay line is eight kit inverters loaded by
capacitors, with a second line at 1.57 times the load beside it that drives nothing
and is turned off after the trims. The deck runs one transient and trims the line
three times on the way. It stops
after a decision change (in cycle 5 of the core deck, 11 of the loop decks), puts
the load on the straight line through both lines' delays, and continues. Two more
stops at later changes correct the load by secant steps, because the delay of a few
heavily loaded stages grows faster than their load. Each stop changes the load
capacitors with alter and goes on with resume. The deck then prints the delay it
reached over four decision changes in the measured window as eld_frac, from the
rising CLK edge to the DAC gate drive, and stops with an error when eld_frac is more
than 0.02 of a period from its target.

The charge measurement is Python (python/ctdsm_meas/charge.py), with tests in
tests/test_charge.py. Each side of each path has a charge meter in the deck, a
current-controlled source from the DAC and compensation port currents into 1 pF, so
the simulator integrates the charge with its own method. The post takes the change of
the differential reading over each cycle between rising CLK edges, and compares it
with the DAC's own steady current times the period. It reports the worst cycle and,
apart, the mean signed charge of every kind of change cycle. A difference between
rising and falling changes adds a charge in proportion to the density of changes,
an even-order distortion, and a difference between changes after a change and
isolated ones shows a residue carried from one dump to the next. Both go to the
model, which the worst-cycle figure alone cannot feed.

The core deck starts its clock one period after the supply ramp and solves
without KLU, since the extracted core stalled in the slow mode otherwise
(doc/failures.md). Every transient deck runs gear, because the trapezoidal rule rings step by step on
the compensation's port currents, and in the slow-mode loop its error slipped the
bitstream as an input offset of about 0.04 FS would. The time step is a 25th of a
period, and every transient deck takes device bypass, which saves about 30 % of the
run. Once the trims are done the core deck tightens reltol from 1e-3 to 3e-4 for the
measured part, because the time step follows the truncation-error control, which
scales with reltol, and at 1e-3 the charge figures were off by up to 0.55 %.
`make convergence` reruns one point with half the step, reltol 1e-4 throughout and
no bypass (doc/crossings.md has the figures). The loop decks run their trims at
trtol 20 and their measured part at trtol 10. The core deck keeps the default of
7 throughout, because its integrators have no loop around them and keep the charge
errors of the start-up.

The stability bench cannot hold the real dump switches closed in an AC analysis,
since their controls come from latches, so it stands in 200 ohm kit resistors for
them. Each CMFB loop is broken at cmc, between the error amplifier (opamp1_cmfb or
opamp2_cmfb) and the loads of the first stage (opamp1_amp or opamp2_amp), with a
series 0 V source and an injected current (Tian's method), so both halves stay
loaded as on chip. With the CMFB loop open, the first integrator's capacitor and
the finite output resistance of the input pair's tail form a positive common-mode
loop, so the broken loop has a right-half-plane pole near 40 kHz and its phase
rises, crossing 180 degrees well above unity gain. The loop is then stable only
for enough CM gain, and the margin read at the unity crossing is the distance of
that phase from 180 degrees. A reference loop in the same deck (two poles, a
10 k driver into 10 k with 1 pF) takes the same drives and must read its known
57.75 degrees within 0.2 degrees, or the run stops.

The ideal loop used to choose the coefficients is tools/ideal_loop.py, which is a
design aid. The model below, with every circuit effect off, gives exactly its
bitstream (tests/test_model.py).

## Model

model/ holds a real-number SystemVerilog model of the modulator, one module a
block, which Icarus runs on a fixed time step of a 32nd of a period.

| Module | What it models |
|---|---|
| integrator | active-RC integrator with a single-pole op-amp (DC gain and gain-bandwidth product), a slew-limited input stage, the virtual ground's finite voltage and an output limit |
| resonator | the T from integrator 2 into integrator 1 |
| dac | the NRZ DAC of both paths, with the currents that the core bench measures |
| loop_delay | the delay from the rising edge to the DAC edge, in steps |
| clg | the control generator's equations (model/clg.sv, synthesisable, also the logic bench's reference) |
| compensation | C_C of one path, charged in the window, dumped with its time constant toward the virtual ground's voltage and cleared; each direction's gain and late part from the core bench |
| comparator | sampled at the rising edge, with an offset |
| input_noise | the noise bench's input-referred noise as seeded Gaussian samples |

The model bench (bench/model_bench.py) runs at each corner. It simulates the
blocks through the corner's netlist (the extracted core included), writes their
figures into the model's parameters (params_fast.json and params_slow.json in
its run folder), and runs the model at six input levels in each mode. The
core bench counts charge between rising edges. A change that follows a change
of the other direction reads less than an isolated one because the earlier
change's dump runs past the edge and its residue outlasts the clear, so the
model takes the isolated figure as each direction's gain and the difference as
the late part of the change before, delivered just after the edge
(doc/failures.md). Two parameters are estimates rather than simulated: the dump
time constant (2.9 ns) and the comparator offset (10 mV, a bound on its
mismatch).

A dump ends when the plates of C_C stand at the virtual ground's differential
voltage, and the clear throws that charge away. The virtual ground carries the
sum of the currents into it divided by C times the op-amp's crossing (about
64 ohm for integrator 1 at tt), so part of every change's charge follows the
input current. The model carries this with C_C from the block bench and the
virtual ground of its own integrator. The core bench measures the gains with
the input at rest, so the model raises each gain by the share that its own dump
leaves at rest, C_C / (C 2 pi GBW t_d), and the signal's part is what remains.
Each op-amp's input stage slews at the rate that the block bench measures on
the open-loop op-amp (a 0.4 V step, the rise from 0.2 to 0.8 V).

loop_fast runs the model beside the transistor loop at its own corner, from its
own block runs, with the same 0.25 FS input, and prints the gap between the two
bitstream means and the share of cycles whose decision changed in each.

`make sweep` runs what is too long for CI on the model (SNDR against level in
fine steps, against the delay, and a long spectrum) and records it in
doc/sweeps.md.

## Logic

The control generator is hand-placed kit cells in the drawn core, checked by the
core's DRC and LVS. The specification asks for no synthesised logic, so there is
no OpenROAD flow and no slack row. bench/logic.py writes the cells of
ip/clg.spice as a Verilog netlist (dropping the MIM loads but keeping their
delay as a per-cell delay) and simulates it in Icarus with the kit's Verilog
models against model/clg.sv. Seeded decisions, delays from 0.1 to 0.6 of a
period in both modes and resets in mid-sequence drive both, and the outputs are
compared where every input has been still for 2.5 ns, with the short clear after
each rising edge polled. The reset test starts every latch unknown and counts
every output that is not 0 or 1 once RST_N has been asserted.

## Running it

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command, which runs every bench at every corner and holds each figure to the specification's limits |
| ngspice 45 | every simulation |
| sky130A under `$PDK_ROOT` | device models and the sky130_fd_sc_hd cells |
| Python 3 with numpy, scipy, pytest and matplotlib | the charge, noise and SNDR measurements, their tests and the plots (`pip install -r requirements.txt`) |
| KLayout's Python module (`$PYTHON_EXE`, or `pip install klayout`) | the core's layout script |
| Icarus Verilog (iverilog, vvp) | the real-number model and the logic bench |
| yosys | the synthesis check of model/clg.sv in the tests |

Two commands cover normal use:

- `make sim` draws the core and runs loop_fast at the typical corner on it (the
  transistor loop, then the blocks and the model beside it, 10 to 20
  CPU-minutes with the speed of the machine), and says where the waveforms are.
- `make check` runs the Python tests, draws the core (`make layout`), then runs
  `signoff run signoff/qcore.toml` and `signoff run signoff/ctdsm.toml`.

`make sndr` runs the whole modulator on transistors with a sine at the typical
corner (SNDR_CORNER sets another), both modes side by side, and writes
doc/sndr_record.md with the commit it ran, the command, the figures and any
failure. It takes several hours of CPU and stays outside CI.

`make plots` renders the layout picture above and the datasheet's curves
(doc/plots.py) from the run folders of the last `signoff run`. `make sweep` runs
the model sweeps of doc/sweeps.md, and `make seeds` reruns the model bench's
levels with noise seeds 1 to 8 at every corner (doc/seeds.md), both outside CI.

Two more run outside CI and are recorded in doc/crossings.md:

- `make crossings` runs the core (delay 0.5, both modes), stab and noise at the
  corners crossed from the specification's ranges (bench/crossings.toml).
- `make convergence` reruns one core point with half the time step and
  reltol 1e-4 and prints both charge figures.

The last line of each `signoff run` is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with
its measured figure and the reason; that list is printed by CI and is the one
place where an unmet limit or a part not built yet is written down. CI
(`.ci/run`) installs the Python packages, runs `make check`, prints
signoff/pending, its wall time and the CPU time of all its runs, and fails on
SIGNOFF FAIL or when either configuration gives no verdict.

`.ci/run` took 23.7 minutes of wall time (1422 s) and 139.4 CPU-minutes on an
otherwise idle 8-core machine on commit 65a33d0, in a clone under /tmp with an
empty HOME, within the 180 CPU-minutes of this stage. On a CI machine with two
cores that is at least 70 minutes of wall time, within its 120. The qcore
configuration (extraction, DRC, LVS, three runs of its bench and two planted
faults) takes about 2 minutes of wall time, and the planted faults of ctdsm took
268 s. Two earlier clean runs of the same circuits gave every figure equal:
bdff12c in 1612 s and 143.8 CPU-minutes with another CI run beside it, and
273989e in 1350 s and 125.1 CPU-minutes. The speed of this machine scatters from
day to day, and earlier runs of the same loop decks took up to twice as long,
which would put a run over 180 CPU-minutes. The lock check was not applicable in
these clones, which had no ../shared/lock beside them.

## Known behaviour

In the slow mode the DAC current edge comes about 1.3 ns before dac_gate_p crosses
mid-supply. The rate switch of a bank is off in that mode, and its drain junction
couples the bank's mid node into the virtual ground, so part of the step arrives
through that capacitance first. The window still closes on the replica of the gate
driver. An edge 1.3 ns early would move about 2 % of path 1's charge if nothing
else did (1.3 ns at twice the DAC current over a 125 ns period). The slow-mode
core points include it, and path 1 reads within 2.3 % there.

## Open items

signoff/pending is the list. In short: charge_error misses at one of its
eighteen points on the extracted core (ff, slow mode, delay 0.5); the noise
estimate, corrected after the design review (the
compensation's plate noise folded by the spectrum of the change sequence, kT/C_C
per change cycle), misses 50 uV by a factor of about 1.5 in the fast mode and 2
in the slow mode. CI fits its 180 CPU-minutes on the run above, with less margin
on a slower day of this machine (see Running it).

SNDR on transistors. With a -3 dBFS sine at tt (doc/sndr_record.md, runs of
commit 9008141, before the twin window chains and C_D) the whole modulator reads 56.57 dB in the fast mode and 53.21 dB in the slow mode, pooled
over its tones, so the slow mode fails 56 dB at that level. One record of 2048
decisions scatters by about 1 to 2 dB.

The noise has three terms of similar size: the loop filter's impedance, the white
noise of the compensation's charge sources, and kT/C_C. The next piece of work
rescales the loop filter to a third of its impedance, with degenerated charge
sources (degeneration switched by RATE for the slow mode).
