* Testbench supplies, references, bias, clock, reset and loop delay line
.param tper={1/fclk} trst={nreset*tper} tramp={nramp*tper}

* Delay line trim points. The line takes about 8.5 ps/fF a stage at tt and
* nearly twice that at ss, so 0.35 of the load that gives the target at tt (and
* 0.55 of it on the second line) keeps both lines well under one period, where
* the trim can tell which clock edge a DAC edge belongs to.
.param clguess={max((eld*tper - 1n)/(8*8.5e-12)*1e-15, 5e-15)}
.param cl={0.35*clguess}
.tran {tper/steps} {ncyc*tper}
.csparam tper={tper} eld={eld} vdd={vdd} ncyc={ncyc} nmeas={nmeas} cla={cl}

* The trapezoidal rule rings step by step on the compensation's port currents.
* In the slow-mode loop its error acted like an input offset, and the bitstream
* slipped five times in 256 cycles and read 0.211 FS for 0.25 FS. Under gear
* the pattern of the DC input repeats exactly.
.option method=gear

* Device bypass skips a transistor whose terminal voltages have not moved
* beyond the tolerances since its last evaluation. It saves about 30 % of a
* run and moved the core's charge figures by up to 0.13 % of the NRZ charge.
.option bypass=1

* Pivots are held to a tenth of the largest in their column. At the default
* of 1e-3 KLU stopped at the first time point of the extracted core, whose
* coupling capacitors go down to a few aF.
.option pivrel=0.1

* supplies and references ramp together, so start-up is part of every run
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vddd vddd 0 pwl(0 0 {tramp} {vdd})
Vbench vb 0 pwl(0 0 {tramp} {vdd})
Vrp rp0 0 pwl(0 0 {tramp} 1.4)
Rrp rp0 vrefp 5
Vrn rn0 0 pwl(0 0 {tramp} 0.4)
Rrn rn0 vrefn 5
Vcm cm0 0 pwl(0 0 {tramp} 0.9)
Rcm cm0 vcm 10

* bias currents into the pins; IB3 follows R_B the way an on-chip V/R bias would
Iib1 vdda ib1 pwl(0 0 {tramp} {ib})
Iib2 vdda ib2 pwl(0 0 {tramp} {ib})
XRB vrefp rbm 0 sky130_fd_pr__res_high_po w=1 l={rbl}
Vrb rbm vcm 0
Fib3 vdda ib3 Vrb 1

* clock 65 % high and reset, buffered by kit cells on the bench supply
* The first clock edge comes in period nstart. Edges during the supply ramp
* sent the core deck's extracted core into steps of 1e-20 s in the slow mode,
* while the loop decks need the clock from the start to settle before the trims.
Vclk ck0 0 pulse(0 {vdd} {(nstart+1)*tper-50p} 100p 100p {0.65*tper-100p} {tper})
XCB ck0 0 0 vb vb clk sky130_fd_sc_hd__buf_4
Vrst rs0 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
XRSB rs0 0 0 vb vb rst_n sky130_fd_sc_hd__buf_2
Vrate rt0 0 pwl(0 0 {tramp} {rate*vdd})
XRTB rt0 0 0 vb vb rate sky130_fd_sc_hd__buf_2

* Loop delay line, eight kit inverters with trimmed loads. Few slow stages need
* fewer timepoints than many fast ones.
.subckt dstage a y vb cl=300f
XI a 0 0 vb vb y sky130_fd_sc_hd__inv_1
CL y 0 {cl}
.ends dstage
XL1 q l1 vb dstage cl={cl}
XL2 l1 l2 vb dstage cl={cl}
XL3 l2 l3 vb dstage cl={cl}
XL4 l3 l4 vb dstage cl={cl}
XL5 l4 l5 vb dstage cl={cl}
XL6 l5 l6 vb dstage cl={cl}
XL7 l6 l7 vb dstage cl={cl}
XL8 l7 l8 vb dstage cl={cl}
XDB1 l8 0 0 vb vb l9 sky130_fd_sc_hd__inv_2
XDB2 l9 0 0 vb vb d sky130_fd_sc_hd__inv_2

* Second line at 1.57 times the load, for the slope of the trim. It drives
* nothing but a copy of the first line's buffer.
XM1 q m1 vb dstage cl={1.57*cl}
XM2 m1 m2 vm dstage cl={1.57*cl}
XM3 m2 m3 vm dstage cl={1.57*cl}
XM4 m3 m4 vm dstage cl={1.57*cl}
XM5 m4 m5 vm dstage cl={1.57*cl}
XM6 m5 m6 vm dstage cl={1.57*cl}
XM7 m6 m7 vm dstage cl={1.57*cl}
XM8 m7 m8 vm dstage cl={1.57*cl}
XMB1 m8 0 0 vm vm m9 sky130_fd_sc_hd__inv_2

* The trim turns the second line off once it has its slope, so that its edges
* cost no timepoints in the measured part. Its first stage stays on, which
* keeps the load on Q as it was trimmed.
Vml vm 0 {vdd}


