Loop filter noise with the switches held and the compensation counted, input-referred (an estimate)
.include ../ip/ctdsm.spice
.include ../ip/ccsw.spice
.include ../ip/ccnet.spice

* The in-band rule of the earlier estimates, kept for comparison: a change
* density of 0.76 times the delay. The folded term and kT/C_C take the density
* from the change spectra instead.
.param density=0.76 delay=0.5
.param weight={density*delay}
.csparam weight={weight} delay={delay}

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

* differential plate current of each path, noiseless
Hs1a s1a 0 Vca1 1
Hs1 s1 s1a Vcb1 -1
Hs2a s2a 0 Vca2 1
Hs2 s2 s2a Vcb2 -1

* Plate noise into the virtual grounds by the in-band rule, printed for
* comparison only. Each inductor returns the held DC plate current to ground,
* and each capacitor passes the noise into a virtual ground.
Fc1p 0 nc1p Vca1 0
Lc1p nc1p 0 1e12
Cc1p nc1p vg1p 1
Fc1n 0 nc1n Vcb1 0
Lc1n nc1n 0 1e12
Cc1n nc1n vg1n 1
Fc2p 0 nc2p Vca2 0
Lc2p nc2p 0 1e12
Cc2p nc2p vg2p 1
Fc2n 0 nc2n Vcb2 0
Lc2n nc2n 0 1e12
Cc2n nc2n vg2n 1

* unit differential currents into the virtual grounds, for the transfers
Iu1 vg1n vg1p dc 0 ac 0
Iu2 vg2n vg2p dc 0 ac 0

* C_C at the corner, from the current through each held plate of a spare copy
XCC ma1 mb1 md1 md1 ma2 mb2 md2 md2 0 0 0 0 0 ccnet
Vma1 ma1 0 dc 0.9 ac 1
Vmb1 mb1 0 dc 0.9
Vma2 ma2 0 dc 0.9 ac 1
Vmb2 mb2 0 dc 0.9

Btemp ptemp 0 v=temper

* The deck prints no figure. bench/noise_post.py folds the plate spectra
* written here with the change spectra of the ideal loop, adds kT/C_C and
* prints every part.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let gain = sqrt(weight)
set rule = "$&gain"

op
let celsius = v(ptemp)
echo "temperature $&celsius" > noise_totals.txt
echo "delay $&delay" >> noise_totals.txt
echo "weight $&weight" >> noise_totals.txt

* fast mode
* filter alone, then with the in-band rule
noise v(outp2,outn2) vsig dec 200 1k 500k
let total = inoise_total
echo "fast filter $&total" >> noise_totals.txt
alter fc1p gain=$rule
alter fc1n gain=$rule
alter fc2p gain=$rule
alter fc2n gain=$rule
noise v(outp2,outn2) vsig dec 200 1k 500k
let total = inoise_total
echo "fast rule $&total" >> noise_totals.txt
alter fc1p gain=0
alter fc1n gain=0
alter fc2p gain=0
alter fc2n gain=0

* plate noise to many clocks, since the window's aliases fold it too
noise v(s1) vsig dec 20 1k 1g
setplot previous
wrdata noise_fast_plate1.dat onoise_spectrum
noise v(s2) vsig dec 20 1k 1g
setplot previous
wrdata noise_fast_plate2.dat onoise_spectrum

* gain, then each virtual ground's transfer to the output
ac dec 200 1k 500k
wrdata noise_fast_gain.dat mag(v(outp2,outn2)) mag(i(vmb1)) mag(i(vmb2))
alter vsig acmag=0
alter iu1 acmag=0.5
ac dec 200 1k 500k
wrdata noise_fast_vg1.dat mag(v(outp2,outn2))
alter iu1 acmag=0
alter iu2 acmag=0.5
ac dec 200 1k 500k
wrdata noise_fast_vg2.dat mag(v(outp2,outn2))
alter iu2 acmag=0
alter vsig acmag=1

* slow mode
alter vrate dc=0
alter iib1 dc=5u
alter iib2 dc=5u
alter fibf gain=0
alter fibs gain=1
noise v(outp2,outn2) vsig dec 200 1k 125k
let total = inoise_total
echo "slow filter $&total" >> noise_totals.txt
alter fc1p gain=$rule
alter fc1n gain=$rule
alter fc2p gain=$rule
alter fc2n gain=$rule
noise v(outp2,outn2) vsig dec 200 1k 125k
let total = inoise_total
echo "slow rule $&total" >> noise_totals.txt
alter fc1p gain=0
alter fc1n gain=0
alter fc2p gain=0
alter fc2n gain=0

noise v(s1) vsig dec 20 1k 1g
setplot previous
wrdata noise_slow_plate1.dat onoise_spectrum
noise v(s2) vsig dec 20 1k 1g
setplot previous
wrdata noise_slow_plate2.dat onoise_spectrum

ac dec 200 1k 125k
wrdata noise_slow_gain.dat mag(v(outp2,outn2)) mag(i(vmb1)) mag(i(vmb2))
alter vsig acmag=0
alter iu1 acmag=0.5
ac dec 200 1k 125k
wrdata noise_slow_vg1.dat mag(v(outp2,outn2))
alter iu1 acmag=0
alter iu2 acmag=0.5
ac dec 200 1k 125k
wrdata noise_slow_vg2.dat mag(v(outp2,outn2))
.endc
.end
