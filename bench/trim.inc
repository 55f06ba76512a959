* Delay line trim and the measured run. The deck sets dacedge, the net of the DAC edge.
.control
set num_threads=1
op
let tp0 = v(ptper)
let eld0 = v(peld)
let vdd0 = v(pvdd)
let nc0 = v(pncyc)
let nm0 = v(pnmeas)
setplot const
let tper = op1.tp0
let eld = op1.eld0
let vdd0 = op1.vdd0
let vth = vdd0/2
let target = eld*tper
let tstep = tper/50
let tshort = 24*tper
let tfull = op1.nc0*tper
let tmeas0 = op1.nm0*tper
let tfrom = 12*tper

* two short runs at known loads, then the load on the straight line through
* them, since the line delay is affine in its load
let cla = 100f
let clb = 400f
alterparam cl = $&cla
reset
tran $&tstep $&tshort
meas tran e1 when v($dacedge)=$&vth cross=1 td=$&tfrom
let tb = e1 - tper
meas tran c1 when v(clk)=$&vth rise=1 td=$&tb
setplot const
let dla = tran1.e1 - tran1.c1

alterparam cl = $&clb
reset
tran $&tstep $&tshort
meas tran e1 when v($dacedge)=$&vth cross=1 td=$&tfrom
let tb = e1 - tper
meas tran c1 when v(clk)=$&vth rise=1 td=$&tb
setplot const
let dlb = tran2.e1 - tran2.c1
let cltrim = cla + (target - dla)*(clb - cla)/(dlb - dla)
let cltp = cltrim*1e12
echo "cl_trim_pf = $&cltp"
if cltrim < 0
  echo "error: the delay line cannot be made as short as the requested delay"
  quit 1
end

alterparam cl = $&cltrim
reset
tran $&tstep $&tfull

* loop delay over four decision changes in the measured window
let n = 1
let dsum = 0
while n < 5
  meas tran en when v($dacedge)=$&vth cross=$&n td=$&tmeas0
  let tb = en - tper
  meas tran cn when v(clk)=$&vth rise=1 td=$&tb
  let dsum = dsum + en - cn
  let n = n + 1
end
let eldf = dsum/4/tper
echo "eld_frac = $&eldf"
.endc
