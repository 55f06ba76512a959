Loop filter noise with the switches held and the compensation counted, input-referred (an estimate)
.include ../ip/ctdsm.spice
.include ../ip/ccsw.spice

* Change statistics of the ideal loop at delay 0.5 (tools/ideal_loop.py --changes).
* density is the highest share of change cycles over input amplitude and RC spread.
* boundary is the highest share of cycles whose change flag differs from the next.
.param density=0.76 delay=0.5 boundary=1.0
.param weight={density*delay}
.param cc1=1.6p cc2=0.32p

Vdda vdda 0 {vdd}
Vrp vrefp 0 1.4
Vrn vrefn 0 0.4
Vcm cm0 0 0.9
Rcm cm0 vcm 10
Iib1 vdda ib1 20u
Iib2 vdda ib2 20u
Vrate rate 0 {vdd}

* differential input from one noiseless source, 100 ohm per side
Vsig sig 0 dc 0 ac 1
Esp sp vcm sig 0 0.5
Esn sn vcm sig 0 -0.5
Rsp sp inp 100
Rsn sn inn 100

* decision held at 0
Vd d 0 0

XF inp inn vcm ib1 ib2 rate vg1p vg1n vg2p vg2n outp1 outn1 outp2 outn2 vdda 0 lfilter
XDAC d rate vrefp vrefn vg1p vg1n vg2p vg2n vdda 0 rdac

* DC held by inductors across C1 and C2, resonant well below 1 kHz
L1p outn1 vg1p 1e12
L1n outp1 vg1n 1e12
L2p outn2 vg2p 1e12
L2n outp2 vg2n 1e12

* IB3 from R_B as on the other benches, one R_B per mode
XRBF vrefp rbf 0 sky130_fd_pr__res_high_po w=1 l=75.80
Vrbf rbf vcm 0
XRBS vrefp rbs 0 sky130_fd_pr__res_high_po w=1 l=306.7
Vrbs rbs vcm 0
Fibf vdda ib3 Vrbf 1
Fibs vdda ib3 Vrbs 0

* compensation core held in the CHP window, dump and clear open
Vchp chp 0 {vdd}
Vchpb chpb 0 0
Vchn chn 0 0
Vchnb chnb 0 {vdd}
Vdmp dmp 0 0
Vdmpb dmpb 0 {vdd}
Vclr clr 0 0
Vclrb clrb 0 {vdd}
XSW chp chpb chn chnb dmp dmpb clr clrb ib3 vcm ca1 cb1 vcm vcm ca2 cb2 vcm vcm vdda 0 ccsw

* plates held at the middle of their ramps, the sink side low
Vca1 ca1 0 0.8
Vcb1 cb1 0 1.0
Vca2 ca2 0 0.8
Vcb2 cb2 0 1.0

* Plate noise into the virtual grounds. The gain sqrt(weight) stands for the
* share of time the window's charge reaches them, which holds for the white
* part. Flicker and other in-band noise of the core are counted the same way,
* although the alternating sign moves most of it out of band. Each inductor
* returns the held DC plate current to ground, and each capacitor passes the
* noise into a virtual ground.
Fc1p 0 nc1p Vca1 {sqrt(weight)}
Lc1p nc1p 0 1e12
Cc1p nc1p vg1p 1
Fc1n 0 nc1n Vcb1 {sqrt(weight)}
Lc1n nc1n 0 1e12
Cc1n nc1n vg1n 1
Fc2p 0 nc2p Vca2 {sqrt(weight)}
Lc2p nc2p 0 1e12
Cc2p nc2p vg2p 1
Fc2n 0 nc2n Vcb2 {sqrt(weight)}
Lc2n nc2n 0 1e12
Cc2n nc2n vg2n 1

* kT/C of C_C. Every cycle leaves kT/C_C on the plates after its dump or
* clear, and a change cycle delivers the residue before it less the one after
* it, so in band only a change flag that differs from the next one counts.
* S_i = 2 k T C_C fs boundary, the noise current of R = 2 / (C_C fs boundary)
Rk1 k1 0 {2/(cc1*32e6*boundary)}
Vk1 k1 0 0
Fk1p 0 vg1p Vk1 1
Fk1n vg1n 0 Vk1 1
Rk2 k2 0 {2/(cc2*32e6*boundary)}
Vk2 k2 0 0
Fk2p 0 vg2p Vk2 1
Fk2n vg2n 0 Vk2 1

* parameters as voltages, so that .control can read them
Vpar_weight pweight 0 {weight}
R_pweight pweight 0 1meg
Vpar_rk1 prk1 0 {2/(cc1*8e6*boundary)*1e-3}
R_prk1 prk1 0 1meg
Vpar_rk2 prk2 0 {2/(cc2*8e6*boundary)*1e-3}
R_prk2 prk2 0 1meg

.control
set num_threads=1
op
let gcomp = sqrt(v(pweight))
let rk1s = v(prk1)*1e3
let rk2s = v(prk2)*1e3
set gc = "$&gcomp"
set rk1 = "$&rk1s"
set rk2 = "$&rk2s"

* filter alone, then with the core, then with kT/C
alter fc1p gain=0
alter fc1n gain=0
alter fc2p gain=0
alter fc2n gain=0
alter fk1p gain=0
alter fk1n gain=0
alter fk2p gain=0
alter fk2n gain=0
noise v(outp2,outn2) vsig dec 40 1k 500k
alter fc1p gain=$gc
alter fc1n gain=$gc
alter fc2p gain=$gc
alter fc2n gain=$gc
noise v(outp2,outn2) vsig dec 40 1k 500k
alter fk1p gain=1
alter fk1n gain=1
alter fk2p gain=1
alter fk2n gain=1
noise v(outp2,outn2) vsig dec 40 1k 500k

* slow mode
alter vrate dc=0
alter iib1 dc=5u
alter iib2 dc=5u
alter fibf gain=0
alter fibs gain=1
alter rk1 resistance=$rk1
alter rk2 resistance=$rk2
alter fc1p gain=0
alter fc1n gain=0
alter fc2p gain=0
alter fc2n gain=0
alter fk1p gain=0
alter fk1n gain=0
alter fk2p gain=0
alter fk2n gain=0
noise v(outp2,outn2) vsig dec 40 1k 125k
alter fc1p gain=$gc
alter fc1n gain=$gc
alter fc2p gain=$gc
alter fc2n gain=$gc
noise v(outp2,outn2) vsig dec 40 1k 125k
alter fk1p gain=1
alter fk1n gain=1
alter fk2p gain=1
alter fk2n gain=1
noise v(outp2,outn2) vsig dec 40 1k 125k

* parts in quadrature
let ff = noise2.inoise_total*1e6
let fc = sqrt(noise4.inoise_total^2 - noise2.inoise_total^2)*1e6
let fk = sqrt(noise6.inoise_total^2 - noise4.inoise_total^2)*1e6
let ft = noise6.inoise_total*1e6
let sf = noise8.inoise_total*1e6
let sc = sqrt(noise10.inoise_total^2 - noise8.inoise_total^2)*1e6
let sk = sqrt(noise12.inoise_total^2 - noise10.inoise_total^2)*1e6
let st = noise12.inoise_total*1e6
echo "vn_fast_filter_uv = $&ff"
echo "vn_fast_comp_uv = $&fc"
echo "vn_fast_ktc_uv = $&fk"
echo "vn_fast_uv = $&ft"
echo "vn_slow_filter_uv = $&sf"
echo "vn_slow_comp_uv = $&sc"
echo "vn_slow_ktc_uv = $&sk"
echo "vn_slow_uv = $&st"
.endc
.end
