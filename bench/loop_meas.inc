* Loop testbench figures over the measured cycles
.control
* bitstream, Q sampled late in each of the 256 measured cycles
let k = 0
let bsum = 0
let changes = 0
let last = 0
while k < 256
  let ts = tmeas0 + (k + 0.9)*tper
  meas tran qk find v(q) at=$&ts
  let bit = 2*qk/vdd - 1
  let bsum = bsum + bit
  if k > 0
    if bit*last < 0
      let changes = changes + 1
    end
  end
  let last = bit
  let k = k + 1
end
let bm = bsum/256
let cs = changes/255
echo "bit_mean = $&bm"
echo "change_share = $&cs"

* integrator swings, differential peak
let v1d = v(xdut.outp1) - v(xdut.outn1)
let v2d = v(xdut.outp2) - v(xdut.outn2)
meas tran v1max max v1d from=$&tmeas0 to=$&tfull
meas tran v1min min v1d from=$&tmeas0 to=$&tfull
meas tran v2max max v2d from=$&tmeas0 to=$&tfull
meas tran v2min min v2d from=$&tmeas0 to=$&tfull
let p1 = max(v1max, -v1min)
let p2 = max(v2max, -v2min)
echo "int1_peak = $&p1"
echo "int2_peak = $&p2"

* power from VDDA and VDDD
meas tran ia avg i(vdda) from=$&tmeas0 to=$&tfull
meas tran id avg i(vddd) from=$&tmeas0 to=$&tfull
let pmw = -(ia + id)*vdd*1000
echo "power_mw = $&pmw"

* saved waveforms, for a look at the run
write loop.raw
.endc
