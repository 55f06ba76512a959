* Delay line trim and the measured run, in one transient. The deck sets dacedge,
* the net of the DAC edge, and for each of three trims the cycle from which it
* looks for a DAC edge and the cycle where it stops (trimfrom1, trimstop1 and so
* on). Each trim needs a decision change in between.
.control
set num_threads=1

* A loop deck runs its trims at a looser truncation error tolerance
* (trim_trtol), with about 40 % fewer timepoints, since they only look for
* edges and the loop forgets its start-up. The core deck keeps the default.
* Its integrators have no loop around them and carry every earlier charge error
* into the measured cycles. Trims at trtol 20 moved a slow-mode core point by
* 0.2 %.
if $?trim_trtol
  option trtol=$trim_trtol
end
let vth = vdd/2
let target = eld*tper
let clb = 1.57*cla
let tmeas0 = nmeas*tper
let tfull = ncyc*tper

* first trim, from both lines' delays
let tstop1 = $trimstop1*tper
let tfrom = $trimfrom1*tper
stop when time > $&tstop1
run
let e1 = 0
let c1 = 0
let la = 0
let lb = 0
meas tran e1 when v($dacedge)=$&vth cross=1 td=$&tfrom
let tb = e1 - tper
meas tran c1 when v(clk)=$&vth rise=1 td=$&tb
meas tran la when v(l8)=$&vth cross=1 td=$&c1
meas tran lb when v(m8)=$&vth cross=1 td=$&c1
if e1 = 0 or c1 = 0 or la = 0 or lb = 0
  echo "error: the first trim found no DAC edge or line edge before its stop"
  quit 1
end
if lb - c1 > 0.9*tper
  echo "error: the second trim line is too close to one period to pair its edges"
  quit 1
end
let slope = (lb - la)/(clb - cla)
let cltrim = cla + (target - (e1 - c1))/slope
if cltrim < 0
  echo "error: the delay line cannot be made as short as the requested delay"
  quit 1
end

* second and third trims, secant steps through the first line's last two
* points, since the delay of a few heavily loaded stages grows faster than
* their load
let clold = cla
let dold = e1 - c1
let step = 1
while step < 4
  if step > 1
    if step = 2
      let tstop = $trimstop2*tper
      let tfrom = $trimfrom2*tper
    else
      let tstop = $trimstop3*tper
      let tfrom = $trimfrom3*tper
    end
    stop when time > $&tstop
    resume

    * Average the DAC edges before the stop. In a loop deck the comparator's
    * own delay follows its overdrive, so one edge can be off by a few percent.
    let nedge = 0
    let dsum = 0
    let j = 1
    while j < 4
      let et = 0
      let ct = 0
      meas tran et when v($dacedge)=$&vth cross=$&j td=$&tfrom
      if et > 0
        let tb = et - tper
        meas tran ct when v(clk)=$&vth rise=1 td=$&tb
        if ct > 0
          let dsum = dsum + et - ct
          let nedge = nedge + 1
        end
      end
      let j = j + 1
    end
    if nedge = 0
      echo "error: a trim found no DAC edge before its stop"
      quit 1
    end
    let dnow = dsum/nedge

    * secant step, or the two lines' slope where the secant is below half of it
    * or above four times it
    let gain = (dnow - dold)/(clnow - clold)
    if gain < 0.5*slope or gain > 4*slope
      let gain = slope
    end
    let cltrim = clnow + (target - dnow)/gain
    if cltrim < 0
      echo "error: the delay line cannot be made as short as the requested delay"
      quit 1
    end
    let clold = clnow
    let dold = dnow
  end

  * load of the first line
  let k = 1
  while k < 9
    set stage = "$&k"
    set cap = c.xl{$stage}.cl
    alter $cap = $&cltrim
    let k = k + 1
  end
  delete all
  let clnow = cltrim
  let step = step + 1
end
let cltp = cltrim*1e12
echo "cl_trim_pf = $&cltp"

* Measured part with the second line off, at the default truncation error
* tolerance or at a deck's own (measure_trtol). A deck that measures charge to a
* tenth of a percent also tightens reltol here (measure_reltol), where the trims
* need no more than the default. The loop decks measure at trtol 10, where
* their bitstreams kept the pattern they have at 7 at every corner. At 14 the
* slow mode slipped once.
if $?measure_trtol
  option trtol=$measure_trtol
else
  option trtol=7
end
alter vml dc=0
if $?measure_reltol
  option reltol=$measure_reltol
end
resume

* loop delay over four decision changes in the measured window
let n = 1
let dsum = 0
while n < 5
  let en = 0
  let cn = 0
  meas tran en when v($dacedge)=$&vth cross=$&n td=$&tmeas0
  let tb = en - tper
  meas tran cn when v(clk)=$&vth rise=1 td=$&tb
  if en = 0 or cn = 0
    echo "error: fewer than four DAC edges in the measured window"
    quit 1
  end
  let dsum = dsum + en - cn
  let n = n + 1
end
let eldf = dsum/4/tper
echo "eld_frac = $&eldf"
if abs(eldf - eld) > 0.02
  echo "error: the loop delay is off its target by more than 0.02 of a period"
  quit 1
end
.endc
