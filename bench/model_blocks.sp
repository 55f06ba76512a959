Op-amp gain and bandwidth, and the loop filter's resistors and capacitors, for the model
.param rate=1
.param ib={5u+15u*rate}
.include ../ip/ctdsm.spice

Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vrate rate 0 {vdd*rate}
Vrateb rateb 0 {vdd*(1-rate)}
Iib1 vdd ib1 {ib}
Iib2 vdd ib2 {ib}

* open-loop op-amps
* DC feedback through the inductors sets the operating point, and the input
* capacitors carry the AC drive above a few hertz. Each output carries 2 pF,
* about its feedback capacitor's bottom plate and the wiring.
Vac ac0 st0 0 ac 1
* a step that steers each input pair fully, for the slew rate
Vstep st0 0 pwl(0 0 20n 0 20.1n 0.4)
Eap ap vcm ac0 0 0.5
Ean an vcm ac0 0 -0.5
XA1 g1p g1n o1p o1n vcm ib1 vdd 0 opamp1
L1p o1n g1p 1e9
L1n o1p g1n 1e9
C1p ap g1p 1
C1n an g1n 1
Cl1p o1p 0 2p
Cl1n o1n 0 2p
XA2 g2p g2n o2p o2n vcm ib2 vdd 0 opamp2
L2p o2n g2p 1e9
L2n o2p g2n 1e9
C2p ap g2p 1
C2n an g2n 1
Cl2p o2p 0 2p
Cl2n o2n 0 2p

* networks with every virtual ground held at VCM
* Each drive is 0.1 V differential on one port pair, one at a time. The
* currents into the held virtual grounds give R_IN, R_G (the resonator T),
* R_12, and at 1 MHz C1 and C2.
Vdin din 0 0 ac 0
Vdres dres 0 0 ac 0
Vd12 d12 0 0 ac 0
Vdc1 dc1 0 0 ac 0
Vdc2 dc2 0 0 ac 0
Einp inp vcm din 0 0.5
Einn inn vcm din 0 -0.5
Eo2p outp2 vcm dres 0 0.5
Eo2n outn2 vcm dres 0 -0.5
Eo1p outp1 vcm d12 0 0.5
Eo1n outn1 vcm d12 0 -0.5
* C1 and C2 sit between each output and the opposite virtual ground, so their
* drives go to separate copies of the outputs
XN1 inp inn vcm rate rateb vg1p vg1n c1p c1n outp2 outn2 vdd 0 int1net
XN2 outp1 outn1 rate rateb vg2p vg2n c2p c2n vdd 0 int2net
Ec1p c1p vcm dc1 0 0.5
Ec1n c1n vcm dc1 0 -0.5
Ec2p c2p vcm dc2 0 0.5
Ec2n c2n vcm dc2 0 -0.5
Vg1p vg1p vcm 0
Vg1n vg1n vcm 0
Vg2p vg2p vcm 0
Vg2n vg2n vcm 0

* C_C of each path, one plate driven and the other held
XCN cca1 ccb1 vcm vcm cca2 ccb2 vcm vcm vcm vcm vcm vcm 0 ccnet
Vcca1 cca1 vcm 0 ac 0
Vccb1 ccb1 vcm 0
Vcca2 cca2 vcm 0 ac 0
Vccb2 ccb2 vcm 0

.control
set num_threads=1
ac dec 20 10 2e9
let a1 = mag((v(o1p)-v(o1n))/v(ac0))
let a2 = mag((v(o2p)-v(o2n))/v(ac0))
meas ac a1dc find a1 at=100
meas ac a2dc find a2 at=100
meas ac f1 when a1=1 fall=last
meas ac f2 when a2=1 fall=last
let a1db = 20*log10(a1dc)
let a2db = 20*log10(a2dc)
let gbw1 = f1/1e6
let gbw2 = f2/1e6
echo "opamp1_a0_db = $&a1db"
echo "opamp1_gbw_mhz = $&gbw1"
echo "opamp2_a0_db = $&a2db"
echo "opamp2_gbw_mhz = $&gbw2"

* per-side resistance: 0.05 V over the current of one held virtual ground
alter vac acmag=0
alter vdin dc=0.1
op
let rin = 0.05/abs(i(vg1p))/1e3
echo "r_in_kohm = $&rin"
alter vdin dc=0
alter vdres dc=0.1
op
let rres = 0.05/abs(i(vg1p))/1e3
echo "r_g_kohm = $&rres"
alter vdres dc=0
alter vd12 dc=0.1
op
let r12 = 0.05/abs(i(vg2p))/1e3
echo "r_12_kohm = $&r12"
alter vd12 dc=0

alter vdc1 acmag=1
alter vdc2 acmag=1
alter vcca1 acmag=1
alter vcca2 acmag=1
ac lin 1 1e6 1e6
let c1 = mag(i(vg1p))/(2*pi*1e6*0.5)*1e12
let c2 = mag(i(vg2p))/(2*pi*1e6*0.5)*1e12
let cc1 = mag(i(vccb1))/(2*pi*1e6)*1e12
let cc2 = mag(i(vccb2))/(2*pi*1e6)*1e12
echo "c1_pf = $&c1"
echo "c2_pf = $&c2"
echo "cc1_pf = $&cc1"
echo "cc2_pf = $&cc2"

* Differential slew rate of each open-loop op-amp, from its output's rise
* between 0.2 and 0.8 V after the step. The first few hundred ps carry the
* step through the Miller capacitor and are left out.
alter vac acmag=0
tran 0.1n 200n
let o1 = v(o1p) - v(o1n)
let o2 = v(o2p) - v(o2n)
meas tran t1a when o1=0.2 rise=1
meas tran t1b when o1=0.8 rise=1
meas tran t2a when o2=0.2 rise=1
meas tran t2b when o2=0.8 rise=1
let sr1 = 0.6/(t1b - t1a)/1e6
let sr2 = 0.6/(t2b - t2a)/1e6
echo "opamp1_slew_v_us = $&sr1"
echo "opamp2_slew_v_us = $&sr2"
.endc
.end
