* Delay line trim and the measured run. The deck sets dacedge, the net of the DAC edge.
.control
set num_threads=1

* first short run at the deck's load, second at 1.57 times it, then the load
* on the straight line through them, since the line delay is affine in its load
run
let tp0 = v(ptper)[0]
let eld0 = v(peld)[0]
let vdd0 = v(pvdd)[0]
let nc0 = v(pncyc)[0]
let nm0 = v(pnmeas)[0]
let cla0 = v(pcl)[0]
setplot const
let tper = tran1.tp0
let eld = tran1.eld0
let vdd0 = tran1.vdd0
let vth = vdd0/2
let target = eld*tper
let tstep = tper/50
let tshort = 16*tper
let tfull = tran1.nc0*tper
let tmeas0 = tran1.nm0*tper
let tfrom = 11*tper
let cla = tran1.cla0
let clb = 1.57*cla
setplot tran1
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
if dlb > 0.9*tper
  echo "error: the second trim point is too close to one period to pair its edges"
  quit 1
end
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
