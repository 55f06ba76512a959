Quantizer and compensation core alone, path 1 charge in one change cycle
.param fclk=32e6 eld=0.5 rbl=75.80
.param tper={1/fclk} tramp={tper} trst={1.8*tper}
.include ../ip/ccnet.spice

.option method=gear klu

* KLU stops at the first time point of the extracted core unless its pivots
* are held to a tenth of the largest in their column.
.option pivrel=0.1
.tran {tper/25} {11.1*tper}
.csparam tper={tper} vdd={vdd}

* supplies and references
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vddd vddd 0 pwl(0 0 {tramp} {vdd})
Vbench vb 0 pwl(0 0 {tramp} {vdd})
Vrp rp0 0 pwl(0 0 {tramp} 1.4)
Rrp rp0 vrefp 5
Vcm cm0 0 pwl(0 0 {tramp} 0.9)
Rcm cm0 vcm 10

* IB3 from R_B, with a meter at the pin
XRB vrefp rbm 0 sky130_fd_pr__res_high_po w=1 l={rbl}
Vrb rbm vcm 0
Fib3 vdda ib3m Vrb 1
Vib3 ib3m ib3 0

* clock and reset
Vclk ck0 0 pulse(0 {vdd} {tper-50p} 100p 100p {0.65*tper-100p} {tper})
XCB ck0 0 0 vb vb clk sky130_fd_sc_hd__buf_4
Vrst rs0 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
XRSB rs0 0 0 vb vb rst_n sky130_fd_sc_hd__buf_2

* D rises in cycle 8 and falls in cycle 10
* The first change waits for the core's mirror bias, which settles for several
* cycles after the ramp. A change in cycle 6 returned about 1.5 % less charge at
* tt than one in cycle 12.
Vd d0 0 pwl(0 0 {(8+eld)*tper-50p} 0 {(8+eld)*tper+50p} {vdd}
+ {(10+eld)*tper-50p} {vdd} {(10+eld)*tper+50p} 0)
XDB d0 0 0 vb vb d sky130_fd_sc_hd__buf_2

* comparator inputs held at +-25 mV
Vcp cp0 vcm 0.025
Rcp cp0 cinp 1k
Vcn cn0 vcm -0.025
Rcn cn0 cinn 1k

XQ clk cinp cinn d rst_n ib3 vcm q ca1 cb1 da1 db1 ca2 cb2 da2 db2 vdda 0 vddd 0 qcore
XCC ca1 cb1 da1 db1 ca2 cb2 da2 db2 cmp1p cmp1n cmp2p cmp2n 0 ccnet

* virtual grounds held at VCM, with meters
Vm1p cmp1p g1p 0
Rg1p g1p cm0 200
Vm1n cmp1n g1n 0
Rg1n g1n cm0 200
Vm2p cmp2p g2p 0
Rg2p g2p cm0 200
Vm2n cmp2n g2n 0
Rg2n g2n cm0 200

* path 1 differential charge meter, one volt a picocoulomb
Fq1p 0 q1 Vm1p 1
Fq1n q1 0 Vm1n 1
Cq1 q1 0 1p
.ic v(q1)=0

.save v(clk) v(d) v(q1) i(Vib3)
.control
set num_threads=1
run

* clock and D edges of both change cycles
let vth = vdd/2
let tfrom = 7.5*tper
let clk_rise = 0
let clk_next = 0
let clk_fall = 0
let clk_end = 0
let d_rise = 0
let d_fall = 0
let ib = 0
meas tran clk_rise when v(clk)=$&vth rise=1 td=$&tfrom
meas tran clk_next when v(clk)=$&vth rise=2 td=$&tfrom
meas tran clk_fall when v(clk)=$&vth rise=3 td=$&tfrom
meas tran clk_end when v(clk)=$&vth rise=4 td=$&tfrom
meas tran d_rise when v(d)=$&vth rise=1 td=$&clk_rise
meas tran d_fall when v(d)=$&vth fall=1 td=$&clk_fall
meas tran ib avg i(Vib3) from=$&clk_rise to=$&clk_end
if clk_rise = 0 or clk_next = 0 or clk_fall = 0 or clk_end = 0 or d_rise = 0 or d_fall = 0 or ib <= 0
  echo "error: a clock or D edge, or IB3, was not found"
  quit 1
end

* charge of each change cycle
* A cycle is read from its CLK edge to one time step past the next, because at
* ss the dump still carries about 1 % of its charge after the CLK edge, until
* its switches open. The next window opens later. Half the differential reading
* is the charge of one side, and a rising D draws charge out of the p side.
let t_next = clk_next + tper/25
let t_end = clk_end + tper/25
meas tran q_rise find v(q1) at=$&clk_rise
meas tran q_next find v(q1) at=$&t_next
meas tran q_fall find v(q1) at=$&clk_fall
meas tran q_end find v(q1) at=$&t_end
let q1 = (q_rise - q_next)/2*1e-12
let q1_falling = (q_end - q_fall)/2*1e-12

* error against twice IB3 times the delay
let td = d_rise - clk_rise
let td_falling = d_fall - clk_fall
let error = 100*(q1/(2*ib*td) - 1)
let error_falling = 100*(q1_falling/(2*ib*td_falling) - 1)

* figures
let q1_fc = q1*1e15
let ib3_ua = ib*1e6
let td_ns = td*1e9
echo "q1_fc = $&q1_fc"
echo "ib3_ua = $&ib3_ua"
echo "td_ns = $&td_ns"
echo "charge1_err_pct = $&error"
echo "charge1_fall_err_pct = $&error_falling"
.endc
.end
