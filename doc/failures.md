# Design failures

Each note gives what failed, the cause and the fix, and names the run that showed it.

## Path 2 compensation above the NRZ charge

The loop plan put an extra 23 % of compensation charge on path 2 (epsilon = 0.23) to
cancel the late arrival of path 1's compensation. In a change cycle at half a period
that makes path 2 deliver 123 % of its NRZ charge, which breaks the specification's
limit of 5 % on the feedback charge per cycle. Epsilon is now zero, so both paths
put back exactly the lost area. Without the extra charge the ideal loop loses about
2 dB at the low-RC extreme, where the integrators run fast. The nominal RC products
were therefore moved from 15 % to 33 % above the ideal coefficients
(R_12 = 26.04 k, R_G = 579 k effective, C2 = 3 pF at that step; C2 and R_G
changed again below). `python3 tools/ideal_loop.py` gave the figures below for
both choices with those values.

## Rate switch resistance at ss

A first rate switch, an LVT transmission gate of 4 um NMOS and 8 um PMOS with the
PMOS well on VDDA, measured 2.9 kohm at ss, 1.62 V, -40 C at VCM (0.56 kohm at tt),
which is 12 % of a 25 k bank. The NMOS is off there and the PMOS suffers body effect.
The switch now has a 60 um LVT PMOS with its well on the virtual-ground side and a
10 um LVT NMOS: 254 ohm at ss, 118 ohm at tt and 84 ohm at ff (one-off operating
point runs of the switch alone at each corner).

The design values with epsilon = 0 (first table) and 0.23 (second), 2^14 points,
peak over -6 to -1 dBFS, x1 and x2 peaks at 0.25 FS DC:

| RC against nominal | epsilon | x1 peak (V) | x2 peak (V) | peak SNDR (dB) |
|---|---|---|---|---|
| 0.765 | 0 | 0.366 | 0.347 | 59.0 |
| 1.000 | 0 | 0.281 | 0.233 | 60.4 |
| 1.265 | 0 | 0.226 | 0.167 | 58.0 |
| 0.765 | 0.23 | 0.355 | 0.340 | 60.3 |
| 1.000 | 0.23 | 0.257 | 0.219 | 60.4 |
| 1.265 | 0.23 | 0.203 | 0.163 | 57.7 |

With the plan's values (RC products 15 % above ideal) and epsilon = 0, a first
version of the same script gave 54.0 dB at the low-RC extreme, which is the case
the new nominal removes.

## NAND SR latch hysteresis

The planned NAND SR latch took the comparator outputs straight into NAND gates,
whose input load then depended on the stored bit. That gave several mV of
hysteresis, and 1 mV inputs of alternating sign failed in the comparator's own
testbench. Each comparator output now drives a low-threshold inverter first,
and the latch is a push-pull stage with a weak keeper, so both outputs see the
same load in every cycle.

## Compensation bias start-up

The first core runs at the typical corner, fast mode, delay 0.5, gave 87 % and
92 % of the NRZ charge for rising and falling changes and a worst cycle of
29 % (signoff sim core, tt). The slow mode gave 2.2 % and 5.5 %. The plates of
C_C1 fell together during the window: the PMOS source delivered only part of
its current. Its mirror had about 50 pF of gate area (L = 8 um units), which
the 20 uA reference charges in about 2 us, longer than the settling time of the
testbench.

A first fix added a copy of the DAC's gate driver in front of the control
generator, so that the window closes at the DAC edge rather than at D (the
driver takes about 0.55 ns at tt), and cut the PMOS mirror units from 32/8 to
8/2. The same run then gave 96.6 % and 96.0 % on path 1 at delay 0.5 and a
worst cycle of 5.1 %, and the slow mode within 1.5 % on path 1.

## Path 2 follows the virtual ground of integrator 2

After that fix path 2 still missed by 7 to 9 % in the core bench at tt. Its DAC
current moved by up to 6 % between cycles with the same decision. The virtual
ground of integrator 2 moved by up to 20 mV differential, because opamp2's loop
(about 40 MHz) cannot follow an output that steps about 0.1 V a cycle, and the
0.5 V across R_D2 follows it. C2 is now 6 pF, which halves the second state and
its steps, and R_G is 289.5 k effective to keep the coefficients. The worst path 2
cycle at tt fell to 4.1 to 6.4 % in fast mode and 4.3 to 5.5 % in slow mode
(signoff sim core, tt, no mismatch). The noise estimate at tt rose from 47.5 uV
to 50.0 uV with the first resonator T for the new R_G (125 k, 390 k to VCM,
125 k), and to 49.6 uV with 40 k, 161.6 k to VCM and 200 k, which is what the
design now has. The noise row has almost no margin left.

## Delay line trim at ss

The first trim used two loads at 0.8 and 1.2 of an estimate for tt. At ss the
line is almost twice as slow, so the second point took longer than one period,
the DAC edge was paired with the wrong clock edge, and the trim landed at 0.85
of a period (core, ss, delay 0.5). The two points are now at 0.35 and 0.55 of
the estimate, and a deck stops with an error if the second point comes within
0.9 of a period.

## Charge measurement on sparse gear timepoints

With gear in place of the trapezoidal rule, the core bench at tt, eld 0.5, fast
mode read charge1_err_pct 5.03 % and charge2_err_pct 7.42 % at the normal step,
but 4.06 % and 5.59 % with half the step and reltol 1e-4. The post integrated the
port currents with trapezoids over the saved timepoints, which are up to
0.6 ns apart while the dump current decays with a time constant near 1 ns. The
bench now has a charge meter on each side of each path (a current-controlled
source into 1 pF), so the simulator integrates the charge with its own method,
and the post takes differences of the meter readings at the clock edges. At the
normal step the meters read 4.04 % and 5.21 % (runs of the core deck by hand,
33 cycles, before the 12-cycle pattern).

The trapezoidal rule with the same meters read 5.78 % and 6.73 %, so the charge
bench keeps gear. The loop benches kept the trapezoidal rule at first, since their
figures are a bitstream mean, swings and power, until it slipped loop_slow's
bitstream (slow_mean under the trapezoidal rule, below).

## Four-stage delay line

A line of four inverters with heavier loads needed fewer timepoints than sixteen,
but its rising and falling delays differed by 1.1 ns at tt (16.0 and 14.9 ns for a
target of 15.6 ns), and path 1's falling changes lost 1.5 % more charge than its
rising ones (core, tt, eld 0.5, fast mode, run by hand). Eight stages keep the two
directions within 0.6 ns, which the compensation follows, and still need fewer
timepoints than sixteen.

## Residue of the dump

At the end of each dump C_C sits at the virtual ground's differential error,
about 4.6 mV at tt, which is 1.2 % of I.T on path 1. A change after a change
started from it, so repeated changes returned about 1.3 % less than isolated ones.
The window now runs on copies of CLK and of the DAC edge delayed by about 1.2 ns,
and the first part of every cycle clears C_C (doc/attempts/charge_error_window-1.md).

## Charge lost on the source node

Path 1's source node (about 110 fF) rose with the plate during the window and took
0.9 uA of the 40 uA source current, about 1.15 % of the charge at eld 0.5, through
two 12 um PMOS steering switches and an idle park branch. Each path now parks on
one PMOS and one NMOS switch a side, and the PMOS steering switches are 6 um
(doc/attempts/charge_error_window-2.md to -5.md).

## Path 2 DAC as a T network

The R_D2 T had 123.5 k of transresistance but about 31 k of output resistance, so
its current followed VG2 four times harder than a plain resistor would. It also hid
a shortfall of the compensation: the charge figures are normalised to each DAC's
own steady current, and the T lost 3 % of that current to VG2. R_D2 is now a plain
bank of 25 k units with two small MIM capacitors a side that feed the charge held
back by the poly capacitance straight to the virtual ground
(doc/attempts/charge_error-1.md to -3.md). Path 2 then returned 2 to 3 % less than
its lost area at tt and ff, so its charge units are 1.5 % wider than the reference
units. At eld 0.5 its worst cycle moved from 4.4 to 5.6 % (T) to 2.3 to 4.0 %
(core at tt, ss and ff, both modes, run by hand).

## Noise with the compensation counted

Once the noise testbench counts the compensation core, the estimate reads 123 to
194 uV against 50 uV. R_B's white noise mirrored into both charge sources alone
gives 42.5 uV, kT/C_C 28.8 uV and the loop filter 39.5 to 51 uV. A quieter second
op-amp and a PMOS reference leg at ratio one took about 10 uV off. Halving the
anti-lock pull-downs of the first op-amp moved its output common mode from 0.89 to
0.76 V at ff and broke the slow-mode operating point, and NMOS mirror units of
twice the area slowed the start-up of the compensation, so neither was kept
(doc/attempts/noise_fast-1.md to -3.md).

## Core testbench tolerance

At reltol 1e-3 the core testbench's charge figures were off by up to 0.55 % of the
NRZ charge. Against a run at reltol 1e-4, path 1 read 0.80 % instead of 0.24 % at
tt, delay 0.5, fast mode, while halving the time step alone moved no figure by more
than 0.16 %. The time step is set by the truncation-error control rather than by
the step limit (4435 accepted points at a 25th of a period against 4700 at a 50th),
and that control scales with reltol. The deck now tightens reltol to 3e-4 after the
trims, for the measured part only, which reads within 0.04 % of reltol 1e-4 (runs of
the core deck by hand at that point). `make convergence` then moves charge_err_pct by
0.02 % (1.547 against 1.566 %).

Device bypass, taken for CI's time, costs the core little accuracy but not none.
Against reltol 1e-4, half the step and no bypass, it moved charge_err_pct at tt,
delay 0.5 by 0.03 % in the fast mode and by 0.13 % in the slow mode (1.66
against 1.53 %). Trims at trtol 20 were tried on the core as well and moved the
slow-mode point by another 0.2 %, because the core testbench's integrators have no
loop around them and keep the charge errors of the start-up. The core keeps the
default trtol throughout (core deck by hand at that point, both ways).

## Path 2 charge follows the first integrator

Path 2's change cycles depend on where the first integrator's output is when they
come. The mean of VG2 over a cycle follows that output and the decision (about
19 mV per volt and +-5 mV, next note), which is the I Cc/(C2 gm1) error of opamp2
with the currents of R_12 and R_D2 flowing in, and path 2's charge moves with VG2. Since the direction of a change
goes with the integrators' state, rising and falling changes come out unequal, and
the class figures depend on the comparator pattern. At tt, delay 0.5, fast mode
(reltol 1e-4 in the measured part) path 2's rising change after a change read
97.96 % under the old 12-cycle pattern and 101.09 % under the 8-cycle pattern. With
opamp2 replaced by a near-ideal amplifier, path 2 read 100.99, 100.98, -101.30 and
-101.33 % (rise single, rise repeat, fall single, fall repeat) at ff, delay 0.1, fast
mode, against 100.81, 100.96, -99.09 and -96.77 % with opamp2 (runs of the core deck
by hand). The 8-cycle pattern was taken for its length, since it measures one period
in 8 cycles instead of 12. It does not read lower everywhere: at ss, delay 0.3, fast
mode path 2 reads 5.06 %, where the worst ss point read 4.48 % before. The next
three notes hold what was changed for it.

## Path 2 follows opamp2's loop speed and offset

On the core bench with the 8-cycle pattern, path 2's change cycles read up to
1.6 % off at tt and up to 3.75 % over 8 mismatch samples, while path 1 stayed
within 0.3 % (signoff sim core, tt, eld 0.1 and 0.5, fast mode). The second
integrator's loop crossed at only about 45 MHz, so VG2 carried an error of
I C_C/(C2 gm1) for every current into C2. Its per-cycle mean followed the first
integrator's output by about 19 mV/V and the decision by about +-5 mV. At the end
of every dump C_C2 sits at that error, which costs 0.26 % of the NRZ charge per mV,
and the DAC adds 0.1 % per mV. Opamp2's offset, 2.0 mV sigma, acts the same way.
The wider path 2 units had been making up for the loss at tt. Opamp2 now has a
144/1 input pair, longer loads, 0.95 pF of C_C and a CMFB that keeps its phase
margin with the smaller C_C, so the loop crosses near 95 MHz and the offset sigma
is 0.9 mV (doc/attempts/charge_error_mismatch-1.md and -2.md).

## Opamp2 CMFB tail at the edge of saturation

With a CMFB pair of 2/1 to hold the CM loop gain down, the pair needed so much
gate drive that the CMFB tail was left with 12 mV above its saturation voltage
at tt and 4 mV at ss, and the output common mode sat 25 mV above VCM at tt and
31 mV at ss
(operating point of the stab deck). A 4/1 pair still keeps pm_cmfb above 60 degrees
and leaves the tail 56 mV of margin at ss, with the common mode within 6 mV.

## Path 2 surplus at ss in the fast mode

The control generator's window outlasts the DAC delay by 0.25 to 0.35 ns at tt,
0.69 to 0.80 ns at ss and 0.13 to 0.20 ns at ff (core deck by hand, delay 0.5,
fast mode). Path 1 reads within 0.3 % at tt with that window, so its own
switching takes about that much, but path 2's hardly does. Once opamp2 stopped
losing charge, path 2 read 5.3 % at ss in the fast mode
at both delays. Path 2 now opens its window about 0.17 ns late at tt through its
own gates in ccsw. That delay grows only 1.8 times at ss, so path 2 still reads
about 3 % over there (doc/attempts/charge_error_mismatch-3.md). The rest belongs
to the control generator's delay chains.

## R_D2 rate switch junction in the slow mode

In the slow mode the off rate switch of R_D2 bridges the 375 k part of the bank
with its well junction. That junction returned about 9.5 % of the step's charge
early, half of what the poly held back, and it does not follow the cap corners
the way the poly and the MIM do. On ideal virtual grounds path 2's step came
2.3 % late at ss and 1.7 % early at ff. R_D2 now has its own rate switch at a
third of the size, and XCX2 takes over the rest (doc/attempts/charge_error_mismatch-4.md).

## slow_mean under the trapezoidal rule

After the path 2 changes loop_slow read a bitstream mean of 0.211 FS at tt, below
the 0.22 FS limit, while each change alone left it between 0.234 and 0.242 FS. The
bitstream shows why. Its running sum against 0.25 FS stepped down by two, five
times in the 256 measured cycles, and stayed flat in between, so the trapezoidal
rule's error acted like an input offset of about 0.04 FS. Under gear the pattern
of the DC input repeats exactly, and the mean reads 0.250 or 0.242 FS depending
only on where the 256-cycle window starts in that pattern. A damped trapezoidal
rule (xmu 0.45 and 0.3) still slipped and read 0.242 and 0.234 FS, and gear at
trtol 20 slipped the other way, 0.273 FS (loop_slow at tt, runs by hand).

The loop decks now run gear like the core deck. Gear alone cost about 27
CPU-minutes a loop run against 15, so every transient deck also takes device
bypass, the loop decks run their trims at trtol 20, and the second delay line is
turned off once the trims have its slope. A loop run then cost about 17
CPU-minutes and CI 115.9 and 126.3 CPU-minutes in two runs of the same decks, so
the loop decks also measure at trtol 10. At trtol 10 the bitstreams of all four
loop runs kept the pattern they have at 7, without a lasting drift of the
running sum, while at 14 the slow mode slipped once (0.234 FS). loop_slow reads
0.242 FS with an unbroken pattern.

## Extracted core: KLU at the first time point

With the drawn core in the core deck, ngspice stopped at its first time point
under KLU ("Timestep too small; initial timepoint") at tt, and at 12.5 ps in a
later layout. The core's extraction carries coupling capacitors down to 1 aF,
and with the default relative pivot threshold of 1e-3 KLU took pivots that left
the first Newton steps unsolvable. The same deck ran without KLU, with bypass
off, or with `pivrel=0.1`, and every transient deck now sets `pivrel=0.1`
(bench/common.inc, bench/qcore_charge.sp). Without KLU the core run took 133 s
against 90 s with it (tt, delay 0.5, fast mode, both runs side by side).

## Extracted core: clock edge during the supply ramp

The first clock edge of every deck came at a third of the supply ramp. In the
slow mode the extracted core answered it with steps of about 1e-20 s at tt and
ss, so those core runs took 6 CPU-minutes, wrote times that did not increase at
nine digits, or stopped with "Timestep too small". The bench clock now starts
one period after the ramp. The measured cycles and the trims are unchanged,
since the clock keeps its phase. The charge reader also keeps only the last row
of a run of equal times, and still refuses time that goes back.

## Extracted core: plate coupling to the dump line

In the first drawing the tracks of ca2 and cb2 had different neighbours. ca2
had 10.6 fF of coupling to dmp_low and cb2 2.1 fF, so the dump line's 1.8 V
edge put about 15 fC of differential charge on path 2's plates, 12 % of its NRZ
charge. Path 2 read 15.1 % at ss (delay 0.5, fast mode). Both plates of each
capacitor, and both dump ends, now run on neighbouring tracks of one length with
an empty track on either side, and the pins of every device leave in one fixed
order, so that the A and B devices of a pair see the same lines. The couplings
became 1.5 and 1.6 fF and path 2 read 9.9 % at the same point
(doc/attempts/charge_error_extracted-1.md).

## Extracted core: unequal clock and decision chains

A placement with the clock chain next to the window gates and the decision chain
at the other end of the standard-cell row gave the two chains different wiring,
and the window grew by about 1.5 ns at tt. Path 1 read 9.7 % at tt (delay 0.5,
fast mode). The chains are now interleaved stage by stage, every chain MIM sits
over its own inverter, and the stand-in loads of the decision chain sit beside
the clear gates, so both chains carry the same wiring (5.2 % at the same point).

## Path 2 park gates behind the steering gates

In the extracted core the park switch of path 2's sink let go about 0.6 ns before
its steering switch took over at ss. The sink node fell by 0.3 V meanwhile and
took that charge from the plate once the switch closed, which made path 2 read
about 9 % high in both directions. The park gates of path 2 now take the outputs
of path 2's own steering gates, so a park switch lets go one gate delay after its
steering switch has closed. Path 2 went from 9.9 to 6.8 % at ss (delay 0.5, fast
mode). Path 2 gates two to three times wider, and park switches as wide as the
steering switches, moved nothing that lasted and were taken back
(doc/attempts/charge_error_extracted-2.md).

## Extracted core: slow delay chains

With the drawn wiring both delay chains of the control generator took about
4.7 ns at ss, against about 2 ns meant, because the taps ck_b and ck_c (and
dl_b and dl_c) run to the clear gates and carry about 25 fF each beside their
MIM. The window and the dump then came late, the dump had only about three time
constants before the next clock edge at a delay of 0.5, and C_C1 still held
22 mV at that edge at ss. Each chain MIM is now what its stage needs less its
wiring, TB and T take the next cell size, and path 1's units are 2 % narrower
than the reference units, since path 1 still put back 2 to 6 % more than the
lost area at small delays (doc/attempts/charge_error_extracted-3.md).

## Extracted core: bias lines beside switching lines

With the tracks packed by length alone, nbias (the gate line of every NMOS charge
unit) ran beside CHN for a long stretch of the channel, with 8.4 fF of coupling
to CHN against 4.1 fF to CHP, and ib3 (the NMOS cascode gates) had 8.0 fF to
path 2's NMOS steering gate. Each window edge kicked the units' bias, and in the
slow mode, where the units run at a quarter of the current, the bias recovered
four times slower. Path 2 then missed by 4 to 10 % in the slow mode at delays
0.3 and 0.5, with falling changes further off than rising ones. The bias lines
and the mirror nodes now sit on a block of tracks of their own with an empty
track at either end. Path 1 came within 2.6 % in the slow mode at every corner
(doc/attempts/charge_error_extracted-4.md).

## Charge rows still missed on the extracted core

Four of the eighteen points of charge_error miss after four recorded attempts
(doc/attempts/charge_error_extracted-1.md to -4.md): the fast mode at ss, delay
0.1, where path 1 puts back about 5 % too much in both directions, and the slow
mode on path 2 at tt (delay 0.5) and ff (0.3 and 0.5), up to 8 % too much. The
fast-mode excess at ss does not depend on the delay, which points at the window
against the DAC edge at that corner. The slow-mode excess of path 2 grows with the
delay and with the corner's speed, and narrower path 2 units moved the fast mode
far more than their width, so path 2's mirror responds to its own wiring in a way
that the attempts did not pin down. The next step is to take the window timing
and path 2's mirror nodes apart on the extracted core, one term at a time.

## Rule failures in the first drawing

The first drawing of the core passed LVS but failed DRC in five ways (signoff's
KLayout and Magic decks). Contact rows placed each cut at its own rounded centre,
so neighbours came 0.005 um under the mcon and licon spacing, and every row now
steps from one rounded first cut. Tap ring contacts at the corners came 0.14 um
apart diagonally and now start 0.3 um from each corner. Via landings 0.33 um tall
on 0.30 um straps left met1 notches beside the drain columns, and the landings are
now as tall as the straps. The top-plate pad of each MIM sat 0.8 um from its own
capm and bottom plate, inside the 1.2 um (KLayout) and 1.34 um (Magic) rules, and
now sits 1.5 um away. Tracks of nets with a single pin on one side were shorter
than the met3 area rule allows and are now at least 0.5 um long.

## Model: a late charge counted as a lost one

The first model took each of the core's four change-cycle figures as the gain of
that class, so a change after a change simply delivered less. At ss in the fast
mode path 1 reads 99.05 % for an isolated rise and 96.00 % for a rise after a
fall, and the model gave 47.9 dB (sndr_fast, ss). Setting each path 1 class to
its isolated figure gave 56.7 dB, and ideal op-amps moved nothing, so the
history was the whole loss.

The core's waveforms at that point (node voltages of ca1, cb1 and the switch
gates, saved on a copy of the core deck) show where it comes from. The D chain
with the replica driver takes about 5.9 ns at ss against about 4 ns for the CLK
chain, so the dump starts at 0.66 to 0.68 of the period, is still on 1 ns after
the next rising edge, and leaves 19 mV of the 288 mV window charge at that edge.
The 1.5 ns clear at the start of the cycle takes that down to 4.9 mV only. The
next change, of the other direction, therefore starts from a small opposite
charge and also sees the tail of the last dump inside its own cycle. Both are
charge of the earlier change that arrives after the edge. None of it is lost,
but the core testbench counts charge between rising edges, so it reads as a
shortfall of the later cycle.

The model now takes the isolated figure of each direction as that direction's
gain and the difference between a change after a change and an isolated one as
the late part of the change before it, which it delivers in the first step after
the edge. That reproduces all four figures and keeps the charge. With the same
block runs the ss fast-mode figure became 57.6 dB.

Before the model was changed, path 1's clear switches were made twice as wide
(and their drivers with them) to empty C_C within the short clear. That moved
the gap between the two classes only from 3.0 to 2.3 points at ss, raised the
charge error at tt and ff by 0.3 points at a delay of 0.5, and gave 49.5 dB in the
old model, because most of the gap is the dump's tail after the edge, which the
clear does not touch. It was not kept.

## Model: include file and step order

The model's parameters reach the testbench as a generated include file. Icarus
looked for it in its working folder first and compiled a stale copy there, so
every run of one session had the same parameters. Each model is now compiled in
its own run folder. Two step-order slips had the model's compensation current
lag one step behind its charge and the clear at the start of a cycle eat the
first step of the window; with both mended the model with every circuit effect
off gives the same bitstream as tools/ideal_loop.py (tests/test_model.py).

## Charge left on C_C at the first virtual ground

The SNDR rows stood on the model alone, and the whole modulator on transistors
with a -3 dBFS sine read 55.37 dB at tt in the fast mode, pooled over tones 7,
10 and 14 of 2048 decisions (54.78, 55.13 and 56.33 dB), against 57.24 dB for
the model on the same records (`make sndr` on commit 8f4e528). A deck without
breakpoints at the DAC edge and on the trapezoidal rule had read 52.7 dB on
shorter records, so part of the first figure was the solver (finding D11).

The record's per-cycle charges split the first integrator's input into terms.
The input branch is clean (-100 dBFS in band). What is left of path 1's charge
once a gain and a charge per change direction are fitted reads -63 dBFS, almost
all of it at the tone's third harmonic, and the bitstream's own third harmonic
stands at -59.8 dBFS at bin 7. An ideal one-bit loop reads 64.8 dB below full
scale there, and 55.3 dB SNDR at bin 10 on its own, so the ceiling at these
tones is about 57 dB pooled.

The cause is the end of each dump. C_C dumps until its plates stand at the
first virtual ground's differential voltage, and the clear at the start of the
next cycle throws that charge away. The virtual ground carries the sum of the
currents into it over C1 times the op-amp's crossing, about 118 ohm at tt, so
the input current puts up to 3.3 mV on it at -3 dBFS, and C_C keeps up to
0.4 % of a change's charge in proportion to the input. The density of changes
falls with the square of the input, so the loss is a third-order term. The core
bench saw the same effect at rest as a 1.2 % shortfall of both directions, and
the model's gains took it in, but the model's dump emptied C_C completely, so
nothing of it followed the signal. A copy of the record with op-amp 1 replaced
by a linear stand-in of the same gain and crossing read 53.39 dB at bin 10 with
the same term at -64 dBFS, so the op-amp's slewing is not it.

The model's dump now ends at its own virtual ground's voltage, with C_C from
the block bench, and each gain is raised by the share that the dump leaves at
rest, so the core bench's figures still hold at rest. On the same block runs
the model then read 54.3 dB pooled over four noise seeds, near the transistors.
Op-amp 1 now has twice the gain-bandwidth (doc/attempts/sndr_fast-1.md), which
halves the term. It also takes away the 1.2 % shortfall that hid part of path
1's long window at ss, so charge_error at ss in the fast mode reads 6.33 % at
delay 0.1 and 5.67 % at delay 0.3.

## CMFB loop of op-amp 1 read through its reference

After op-amp 1's output stage went to 38 x IB a side, the stability bench still
read 56.7 degrees for the worst CMFB loop at ff. It drove the CMFB reference and
turned the output common mode into T = CL/(1 - CL), which holds only while the
error amplifier treats its reference and its sensed input alike. With R_D
doubled the reference reaches cmc through another path. A break at cmc with
Tian's two injections read 44.2 degrees at ff in the slow mode (6.6 MHz) and
47.9 degrees in the fast mode, under the 45 of pm_cmfb.

The break also shows that the CMFB loop, once opened, has a right-half-plane
pole near 40 kHz: the first integrator's capacitor and the finite output
resistance of the input pair's tail close a positive common-mode loop. The loop
is therefore stable only with enough CM gain, and its phase crosses 180 degrees
near 800 kHz with 23 dB of gain to spare at ff in the slow mode.

R_D at twice its length (734 um) gave 54.3 degrees at ff, but it lowers the CM
gain that the loop needs. The core bench at ss in the fast mode then read 12.3 %
at delay 0.1 (path 1's single rising change at 87.7 %), and the noise bench
found no operating point at ss, so it was left out. A 6 x 6 um MIM across R_D
gave 52.0 degrees at ff and took the model's sndr_fast at ss from 55.92 to
54.11 dB. The kept fix is an 8 x 8 um MIM (C_D) across R_D, a lead that leaves
the CM gain at DC alone: 57.3, 64.3 and 69.0 degrees worst at ff, tt and ss.
The listed charge points do not grow with it (6.28, 5.32, 5.40, 5.87 and
7.98 %). The model's sndr_fast at ss reads 54.93 dB with it against 55.92 dB
before, and 54.67 to 55.84 dB over noise seeds 1 to 8 against 54.92 to
55.92 dB. Its path 1 gains at ss moved by about 1 % (1.0075 and 1.0054 rising
and falling, against 1.0051 and 1.0196), and the model's SNDR at ss follows
such moves by a dB or two in either direction.

## Path 1's window outgrew the DAC delay at ss

With op-amp 1 at twice its gain-bandwidth, charge_error at ss in the fast mode
read 6.33 % at delay 0.1 and 5.67 % at 0.3, path 1 putting back 5 to 6.4 % too
much in both directions. The window's two edges came from chains that were
meant to match but did not. The D chain carried larger MIMs than the CLK chain
and inverters where the clock taps drive the clear gates, so it ran 0.30 ns
behind at tt and 0.58 ns behind at ss. With the xnor and the steering lines'
slower closing edge, the window outlasted the DAC delay by 1.1 to 1.3 ns at ss.
That offset had been set at tt to return the window's switching loss, and the
unit widths of path 1 had been trimmed around it.

The chains are now twins with the clock taps' own cells as stand-ins, and only
the two middle D taps keep a slightly larger MIM, about 0.08 ns at tt. Path 2
takes its window from path 1's lines, so its late opening lost its MIMs to keep
the window it had at ss. The excess is now 0.77 to 0.84 ns at ss and 0.44 to
0.57 ns at tt on path 1, and the core testbench prints it at every point as the
window figures. What is left at ss is the fall of path 1's charge with the
delay, about 7 % from 0.1 to 0.5 in a change after a change, so delay 0.5 reads
more there than before (3.90 % where it read 2.71 %, on the core alone). With
C_D in op-amp 1's CMFB as well, the CI run of bdff12c reads 4.53, 2.33 and
3.72 % at ss in the fast mode, and charge_error misses only at ff, slow mode,
delay 0.5 (6.95 %). The mismatch row's worst sample rose from 3.40 to 4.51 %
(tt, delay 0.1, path 2).

## Window probes lost in the command benches

The core deck saves path 1's and path 2's steering lines as v(xq.xsw.chp_low).
signoff rewrites such probes for its own decks, so the core bench ran, but the
model and loop_fast benches assemble the same deck through bench/runner.py with
the extracted qcore flat, where the net is named xsw_chp_low, and the model
bench stopped at every corner. The runner now rewrites a dotted probe to the
joined name wherever the netlist holds it.

## Slow loop trim with a late DAC edge

The CI run of 8c63a5d (C_D in op-amp 1's CMFB, before the twin window chains)
stopped loop_slow at tt with the loop delay at 0.344 of a period. In the third
trim window one DAC edge came 0.96 of a period after the clock edge before it,
and the trim paired it with that clock, so the mean delay it trimmed to was
wrong. The same deck without C_D trimmed to 0.498, and on bdff12c it trims to
0.492. The trim still pairs each DAC edge with the clock edge before it, so a
very late decision in one of its windows can throw it off again.
