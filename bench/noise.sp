Loop filter noise with the switches held, input-referred (an estimate)
.include ../ip/ctdsm.spice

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

* decision held at 0. The compensation core is left out: with its dump
* switches open, its network carries no current into the virtual grounds.
Vd d 0 0

XF inp inn vcm ib1 ib2 rate vg1p vg1n vg2p vg2n outp1 outn1 outp2 outn2 vdda 0 lfilter
XDAC d rate vrefp vrefn vg1p vg1n vg2p vg2n vdda 0 rdac

* DC held by inductors across C1 and C2, resonant well below 1 kHz
L1p outn1 vg1p 1e12
L1n outp1 vg1n 1e12
L2p outn2 vg2p 1e12
L2n outp2 vg2n 1e12

.control
set num_threads=1
noise v(outp2,outn2) vsig dec 40 1k 500k
setplot noise2
let vf = inoise_total*1e6
echo "vn_fast_uv = $&vf"
alter vrate dc=0
alter iib1 dc=5u
alter iib2 dc=5u
noise v(outp2,outn2) vsig dec 40 1k 125k
setplot noise4
let vs = inoise_total*1e6
echo "vn_slow_uv = $&vs"
.endc
.end
