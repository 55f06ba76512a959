* Second-order CT delta-sigma modulator, top level
.include ratesw.spice

* Resistor bank, R fast and 4R slow, rate switch at the virtual-ground end
.subckt rbank far vg rate rateb vdd vss lfast=75.80 lrest=229.7
XRF far mid vss sky130_fd_pr__res_high_po w=1 l={lfast}
XRS mid vg vss sky130_fd_pr__res_high_po w=1 l={lrest}
XSW mid vg rate rateb vdd vss ratesw
.ends rbank

* Integrator 1 network: input banks, C1 and the resonator T from integrator 2
.subckt int1net inp inn vcm rate rateb vg1p vg1n outp1 outn1 outp2 outn2 vdda vssa

* input banks, R_IN = 25 k fast
XBIP inp vg1p rate rateb vdda vssa rbank lfast=75.80 lrest=229.7
XBIN inn vg1n rate rateb vdda vssa rbank lfast=75.80 lrest=229.7

* C1 = 12 pF for a 220 ohm virtual ground during the dump
XC1P outn1 vg1p sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4
XC1N outp1 vg1n sky130_fd_pr__cap_mim_m3_1 w=77.4 l=77.4

* resonator T, 289.5 k fast and 1.158 M slow: only its virtual-ground leg
* switches, so that leg is 200 k fast and 896 k slow; the long legs keep its
* noise current low
XRGAP outn2 gtp vssa sky130_fd_pr__res_high_po w=1 l=121.98
XRGCP gtp vcm vssa sky130_fd_pr__res_high_po w=1 l=496.4
XBGP gtp vg1p rate rateb vdda vssa rbank lfast=614.6 lrest=2142.3
XRGAN outp2 gtn vssa sky130_fd_pr__res_high_po w=1 l=121.98
XRGCN gtn vcm vssa sky130_fd_pr__res_high_po w=1 l=496.4
XBGN gtn vg1n rate rateb vdda vssa rbank lfast=614.6 lrest=2142.3

* wire load estimates
Cw1 vg1p vssa 30f
Cw2 vg1n vssa 30f
Cw3 outp1 vssa 40f
Cw4 outn1 vssa 40f
.ends int1net

* Integrator 2 network: R_12 banks and C2
.subckt int2net outp1 outn1 rate rateb vg2p vg2n outp2 outn2 vdda vssa

* R_12 = 26.04 k fast
XB12P outp1 vg2p rate rateb vdda vssa rbank lfast=79.00 lrest=239.35
XB12N outn1 vg2n rate rateb vdda vssa rbank lfast=79.00 lrest=239.35

* C2 = 6 pF, so the second state swings half as far and the virtual ground of
* opamp2, which the DAC current of path 2 follows, moves half as much
XC2P outn2 vg2p sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77
XC2N outp2 vg2n sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77

* wire load estimates
Cw5 vg2p vssa 20f
Cw6 vg2n vssa 20f
Cw7 outp2 vssa 30f
Cw8 outn2 vssa 30f
.ends int2net

* Loop filter: both integrators with their networks
.subckt lfilter inp inn vcm ib1 ib2 rate vg1p vg1n vg2p vg2n outp1 outn1 outp2 outn2 vdda vssa
XRI rate vssa vssa vdda vdda rateb sky130_fd_sc_hd__inv_2
XN1 inp inn vcm rate rateb vg1p vg1n outp1 outn1 outp2 outn2 vdda vssa int1net
XA1 vg1p vg1n outp1 outn1 vcm ib1 vdda vssa opamp1
XN2 outp1 outn1 rate rateb vg2p vg2n outp2 outn2 vdda vssa int2net
XA2 vg2p vg2n outp2 outn2 vcm ib2 vdda vssa opamp2
.ends lfilter

.subckt ctdsm inp inn vrefp vrefn vcm ib1 ib2 ib3 clk rate rst_n q d vdda vssa vddd vssd
XF inp inn vcm ib1 ib2 rate vg1p vg1n vg2p vg2n outp1 outn1 outp2 outn2 vdda vssa lfilter
XDAC d rate vrefp vrefn vg1p vg1n vg2p vg2n vddd vssd rdac
XQ clk outp2 outn2 d rst_n ib3 vcm q ca1 cb1 da1 db1 ca2 cb2 da2 db2 vdda vssa vddd vssd qcore
XCC ca1 cb1 da1 db1 ca2 cb2 da2 db2 vg1p vg1n vg2p vg2n vssa ccnet

.ends ctdsm
