Loop gain of both integrators and of the CMFB loops of their op-amps
.include ../ip/ctdsm.spice

* The input sits at +full scale, where a constant decision of 1 is the modulator's
* static state. The DAC current then balances the input and the loops settle without help.
.subckt stabcopy sigp sign vcm vrefp vrefn dec rate rateb ib1 ib2
+ d1v d1i d2v d2i c1v c1i c2v c2i vg1p vg1n vg2p vg2n vdd vss
Rsp sigp inp 50
Rsn sign inn 50

* loop filter networks
XN1 inp inn vcm rate rateb vg1p vg1n outp1 outn1 outp2 outn2 vdd vss int1net
XN2 outp1 outn1 rate rateb vg2p vg2n outp2 outn2 vdd vss int2net

* DAC, decision held
XDAC dec rate vrefp vrefn vg1p vg1n vg2p vg2n vdd vss rdac

* differential probes, in series between the network and the input gates
E1p g1p vg1p d1v 0 1
E1n g1n vg1n 0 d1v 1
G1p 0 g1p d1i 0 1
G1n 0 g1n 0 d1i 1
E2p g2p vg2p d2v 0 1
E2n g2n vg2n 0 d2v 1
G2p 0 g2p d2i 0 1
G2n 0 g2n 0 d2i 1

* op-amps, each CMFB loop broken at cmc by a Tian probe: a series source
* from the error amplifier's side to the loads' side, and a current injected
* on the loads' side
XA1 g1p g1n outp1 outn1 cmcl1 ib1 vdd vss opamp1_amp
XF1 outp1 outn1 vcm cmcd1 ib1 vdd vss opamp1_cmfb
Ec1 cmcl1 cmcd1 c1v 0 1
Gc1 0 cmcl1 c1i 0 1
XA2 g2p g2n outp2 outn2 cmcl2 ib2 vdd vss opamp2_amp
XF2 outp2 outn2 vcm cmcd2 ib2 vdd vss opamp2_cmfb
Ec2 cmcl2 cmcd2 c2v 0 1
Gc2 0 cmcl2 c2i 0 1

* Comparator input pair as load. The comparator itself needs qcore, which
* cannot be held in its tracking state for an AC analysis.
XQp vss outp2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XQn vss outn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends stabcopy

* The real clear and dump switches cannot be held in an AC analysis because
* their controls come from latches, so 200 ohm resistors stand in for them.

* clear switch closed, dump open
.subckt ccclear vg1p vg1n vg2p vg2n vcm vss
XCC ca1 cb1 da1 db1 ca2 cb2 da2 db2 vg1p vg1n vg2p vg2n vss ccnet
XR1 ca1 vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.27
XR2 cb1 vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.27
XR3 ca2 vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.27
XR4 cb2 vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.27
.ends ccclear

* dump closed
.subckt ccdump vg1p vg1n vg2p vg2n vcm vss
XCC ca1 cb1 da1 db1 ca2 cb2 da2 db2 vg1p vg1n vg2p vg2n vss ccnet
XR1 ca1 da1 vss sky130_fd_pr__res_high_po w=5.73 l=2.27
XR2 cb1 db1 vss sky130_fd_pr__res_high_po w=5.73 l=2.27
XR3 ca2 da2 vss sky130_fd_pr__res_high_po w=5.73 l=2.27
XR4 cb2 db2 vss sky130_fd_pr__res_high_po w=5.73 l=2.27
.ends ccdump

* supplies, references and input at +full scale
Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Vrefp vrefp 0 1.4
Vrefn vrefn 0 0.4
Vsigp sigp 0 1.4
Vsign sign 0 0.4

* rate select
XIF vdd 0 0 vdd vdd ratebf sky130_fd_sc_hd__inv_2
XIS 0 0 0 vdd vdd ratebs sky130_fd_sc_hd__inv_2

* Probe drives, zero until a run switches one on. The copies meet only at
* ideal sources, so each drive serves all four at once.
Vd1v d1v 0 0 ac 0
Vd1i d1i 0 0 ac 0
Vd2v d2v 0 0 ac 0
Vd2i d2i 0 0 ac 0
Vc1v c1v 0 0 ac 0
Vc1i c1i 0 0 ac 0
Vc2v c2v 0 0 ac 0
Vc2i c2i 0 0 ac 0

* fast mode, dump open
Ib1fo vdd ib1_fastopen 20u
Ib2fo vdd ib2_fastopen 20u
Xfastopen sigp sign vcm vrefp vrefn vdd vdd ratebf ib1_fastopen ib2_fastopen
+ d1v d1i d2v d2i c1v c1i c2v c2i vg1p_fastopen vg1n_fastopen vg2p_fastopen vg2n_fastopen vdd 0 stabcopy
XCfo vg1p_fastopen vg1n_fastopen vg2p_fastopen vg2n_fastopen vcm 0 ccclear

* fast mode, dump closed
Ib1fd vdd ib1_fastdump 20u
Ib2fd vdd ib2_fastdump 20u
Xfastdump sigp sign vcm vrefp vrefn vdd vdd ratebf ib1_fastdump ib2_fastdump
+ d1v d1i d2v d2i c1v c1i c2v c2i vg1p_fastdump vg1n_fastdump vg2p_fastdump vg2n_fastdump vdd 0 stabcopy
XCfd vg1p_fastdump vg1n_fastdump vg2p_fastdump vg2n_fastdump vcm 0 ccdump

* slow mode, dump open
Ib1so vdd ib1_slowopen 5u
Ib2so vdd ib2_slowopen 5u
Xslowopen sigp sign vcm vrefp vrefn vdd 0 ratebs ib1_slowopen ib2_slowopen
+ d1v d1i d2v d2i c1v c1i c2v c2i vg1p_slowopen vg1n_slowopen vg2p_slowopen vg2n_slowopen vdd 0 stabcopy
XCso vg1p_slowopen vg1n_slowopen vg2p_slowopen vg2n_slowopen vcm 0 ccclear

* slow mode, dump closed
Ib1sd vdd ib1_slowdump 5u
Ib2sd vdd ib2_slowdump 5u
Xslowdump sigp sign vcm vrefp vrefn vdd 0 ratebs ib1_slowdump ib2_slowdump
+ d1v d1i d2v d2i c1v c1i c2v c2i vg1p_slowdump vg1n_slowdump vg2p_slowdump vg2n_slowdump vdd 0 stabcopy
XCsd vg1p_slowdump vg1n_slowdump vg2p_slowdump vg2n_slowdump vcm 0 ccdump

* Reference loop for the CMFB probe: two poles at 10 kHz and 10 MHz, a DC
* gain of 1000, a 10 k driver into a 10 k load with 1 pF, so that both sides of
* the break load each other
.subckt cmreference c1v c1i
G1 0 n1 cmcl1 0 1m
R1 n1 0 1k
C1 n1 0 15.915n
G2 0 n2 n1 0 1m
R2 n2 0 1k
C2 n2 0 15.915p
Ed drive 0 n2 0 -1e3
Ro drive cmcd1 10k
Ec1 cmcl1 cmcd1 c1v 0 1
Gc1 0 cmcl1 c1i 0 1
Ri cmcl1 0 10k
Ci cmcl1 0 1p
.ends cmreference
Xreference c1v c1i cmreference

.control
set num_threads=1
set copies = ( fastopen fastdump slowopen slowdump )
set pmd = ( )
set ugfd = ( )
set pmc = ( )
set ugfc = ( )

* Differential loops, Middlebrook's double injection at the input gates. The
* voltage run gives Tv = -v(network)/v(gate), the current run Ti = -i(network)/i(gate),
* and T = (Tv Ti - 1)/(Tv + Ti + 2). The last downward unity crossing is taken
* because the input network and the resonator add crossings far below it.
foreach k 1 2
  alter @vd{$k}v[acmag]=1
  ac dec 40 1e3 5e9
  alter @vd{$k}v[acmag]=0
  foreach c $copies
    let tv_{$c} = -(v(vg{$k}p_{$c})-v(vg{$k}n_{$c}))/(v(x{$c}.g{$k}p)-v(x{$c}.g{$k}n))
  end
  set vrun = $curplot
  alter @vd{$k}i[acmag]=1
  ac dec 40 1e3 5e9
  alter @vd{$k}i[acmag]=0
  foreach c $copies
    let iy = i(e.x{$c}.e{$k}n)-i(e.x{$c}.e{$k}p)
    let ti = -iy/(iy+2)
    let tv = {$vrun}.tv_{$c}
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loopmag = mag(loop)
    let loopph = 180/pi*ph(loop)
    let fu = -1
    let phu = -1000
    meas ac fu when loopmag=1 fall=last
    meas ac phu find loopph at=$&fu
    let pm = 180 - abs(phu)
    let mhz = fu/1e6
    set pmd = ( $pmd $&pm )
    set ugfd = ( $ugfd $&mhz )
  end
end

* CMFB loops, by Tian's two injections at cmc. With Vx the voltage on the
* loads' side and Ix the current into the series source from that side, the
* voltage run (1) and the current run (2) give
* T = -1/(1 - 1/(2 (Ix1 Vx2 - Vx1 Ix2) + Vx1 + Ix2)).
* The reference loop takes the same drives and must read its known margin.
foreach k 1 2
  set cmloops = ( $copies )
  if $k = 1
    set cmloops = ( $copies reference )
  end
  alter @vc{$k}v[acmag]=1
  ac dec 40 1e3 5e9
  alter @vc{$k}v[acmag]=0
  foreach c $cmloops
    let vx_{$c} = v(x{$c}.cmcl{$k})
    let ix_{$c} = i(e.x{$c}.ec{$k})
  end
  set vrun = $curplot
  alter @vc{$k}i[acmag]=1
  ac dec 40 1e3 5e9
  alter @vc{$k}i[acmag]=0
  let nloop = 0
  foreach c $cmloops
    let vx1 = {$vrun}.vx_{$c}
    let ix1 = {$vrun}.ix_{$c}
    let vx2 = v(x{$c}.cmcl{$k})
    let ix2 = i(e.x{$c}.ec{$k})
    let loop = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
    let loopmag = mag(loop)
    let loopph = 180/pi*ph(loop)
    let fu = -1
    let phu = -1000
    meas ac fu when loopmag=1 fall=last
    meas ac phu find loopph at=$&fu
    let pm = 180 - abs(phu)
    let mhz = fu/1e6
    if nloop < 4
      set pmc = ( $pmc $&pm )
      set ugfc = ( $ugfc $&mhz )
    else
      set pmref = $&pm
      set ugfref = $&mhz
    end
    let nloop = nloop + 1
  end
end

* The reference loop's known margin comes from its transfer function.
let known = 1e3/((1 + j(frequency)/1e4)*(1 + j(frequency)/1e7))*10e3/(10e3 + 10e3 + j(2*pi*frequency)*10e3*10e3*1e-12)
let knownmag = mag(known)
let knownph = 180/pi*ph(known)
let fk = -1
let phk = -1000
meas ac fk when knownmag=1 fall=last
meas ac phk find knownph at=$&fk
let pmk = 180 - abs(phk)
let pmr = $pmref
let ugfr = $ugfref
let miss = abs(pmr - pmk)
echo "pmcm_reference = $&pmr"
echo "pmcm_reference_known = $&pmk"
if fk <= 0
  echo "Error: the reference loop has no unity-gain crossing"
  quit 1
end
if ugfr <= 0
  echo "Error: the CMFB probe finds no crossing on the reference loop"
  quit 1
end
if miss > 0.2
  echo "Error: the CMFB probe misreads the reference loop"
  quit 1
end

* A failed measure leaves its sentinel, and the run stops rather than print it.
let pm = vector(16)
let ugf = vector(16)
let n = 0
foreach x $pmd $pmc
  let pm[n] = $x
  let n = n + 1
end
let n = 0
foreach x $ugfd $ugfc
  let ugf[n] = $x
  let n = n + 1
end
if vecmin(ugf) <= 0
  echo "Error: a loop has no unity-gain crossing"
  quit 1
end

* every loop and copy
let n = 0
foreach kind 1 2 cm1 cm2
  foreach c $copies
    let x = pm[n]
    let y = ugf[n]
    echo "pm{$kind}_{$c} = $&x"
    echo "ugf{$kind}_{$c}_mhz = $&y"
    let n = n + 1
  end
end

* worst cases
let pm1_fast = vecmin(pm[0,1])
let ugf1_fast_mhz = vecmin(ugf[0,1])
let pm1_slow = vecmin(pm[2,3])
let pm2_min = vecmin(pm[4,7])
let pmcm_min = vecmin(pm[8,15])
echo "pm1_fast = $&pm1_fast"
echo "ugf1_fast_mhz = $&ugf1_fast_mhz"
echo "pm1_slow = $&pm1_slow"
echo "pm2_min = $&pm2_min"
echo "pmcm_min = $&pmcm_min"
.endc
.end
