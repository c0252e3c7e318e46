SUMAC write pulse drift: code kept at the cold die, minimum passing pulses cold and warm
.param vdd=1.8
.param temp_hot=85
.options klu

* Temperature of the warm die, read back as a voltage
vhot hot 0 {temp_hot}

.include write_chain.spice

.control
save vdd hot wen ren wwl wwlb wblr xrep.qb
op
set run = $curplot
setplot const
let supply = {$run}.v(vdd)
let temp_hot = {$run}.v(hot)
destroy $run
let half = supply/2

* Calibration at the deck's temperature, in the controller's sequence: the first code whose
* W0, R, W1, R, W0, R passes at the far-end replica, and the code after it is kept.
let first_pass = 8
let code = 0
while code lt 8
  let v2 = floor(code/4)*supply
  let v1 = (floor(code/2) - 2*floor(code/4))*supply
  let v0 = (code - 2*floor(code/2))*supply
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2

  * Up to the first read only: a code whose first write fails can't pass. This run takes the
  * same steps as the first 42 ns of the whole sequence.
  tran 0.1n 42n
  meas tran qa find v(xrep.qb) at=41.3n
  let first_written = qa gt half
  set run = $curplot
  setplot const
  let written = {$run}.first_written
  destroy $run

  * Whole sequence
  if written
    tran 0.1n 162n
    meas tran qa find v(xrep.qb) at=41.3n
    meas tran qb find v(xrep.qb) at=101.3n
    meas tran qc find v(xrep.qb) at=161.3n
    let written = (qa gt half) & (qb lt half) & (qc gt half)
    set run = $curplot
    setplot const
    let written = {$run}.written
    destroy $run
  end
  if written
    let first_pass = code
    let code = 8
  end
  let code = code + 1
end

* Kept code at the cold die: its width, and its writes read back
let kept = first_pass + 1
let kept_pulse_cold = -1
let cold_write_errors = 3
if kept lt 8
  let v2 = floor(kept/4)*supply
  let v1 = (floor(kept/2) - 2*floor(kept/4))*supply
  let v0 = (kept - 2*floor(kept/2))*supply
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  tran 0.1n 162n
  let kept_open = -1
  let kept_close = -1
  meas tran kept_open when v(wwl)=$&half rise=1
  meas tran kept_close when v(wwl)=$&half fall=1
  meas tran qa find v(xrep.qb) at=41.3n
  meas tran qb find v(xrep.qb) at=101.3n
  meas tran qc find v(xrep.qb) at=161.3n
  let errors = (qa lt half) + (qb gt half) + (qc lt half)
  let width = -1
  if (kept_open gt 0) & (kept_close gt kept_open)
    let width = kept_close - kept_open
  end
  set run = $curplot
  setplot const
  let kept_pulse_cold = {$run}.width
  let cold_write_errors = {$run}.errors
  destroy $run
end

* Minimum passing pulses of the replica at both temperatures: the bus is driven by the
* bisection source and WEN stays high. Each run writes 1 (long), then a test 0, an idle cycle and
* a read, then 0 (long), a test 1, an idle cycle and a read. The two widths are bisected side by
* side, and a trial too short to reach VDD/2 at the cell leaves its edges unmeasured.
* Codes at 7 while the generator is off the bus, as the pulse testbench leaves them, so that
* each trial's operating point converges without gmin stepping.
alter vc0 dc = $&supply
alter vc1 dc = $&supply
alter vc2 dc = $&supply
alter rgen = 1g
alter rsrc = 200
alter @vwen[pwl] = [ 0 $&supply 200n $&supply ]
alter @vd[pwl] = [ 0 $&supply 5n $&supply 5.1n 0 54n 0 54.1n $&supply ]
alter @vren[pwl] = [ 0 0 45.3n 0 45.4n $&supply 46.8n $&supply 46.9n 0 94.3n 0 94.4n $&supply 95.8n $&supply 95.9n 0 ]
let minimum = vector(4)
let found = vector(4)
let warm = 0
while warm lt 2
  * Each analysis after this line runs at the warm temperature; the kept code is not searched again.
  if warm eq 1
    option temp = $&temp_hot
  end
  let lo0 = 0
  let lo1 = 0
  let hi0 = 2n
  let hi1 = 2n

  * The top of the bracket is simulated last, and only for a side that passed at none of the
  * eight halvings. Each trial is a run of its own, so the order leaves every figure as it was.
  let step = 1
  while step lt 10
    let w0 = (lo0 + hi0)/2
    let w1 = (lo1 + hi1)/2
    if step eq 9
      let w0 = 2n
      let w1 = 2n
    end
    let end0 = 6.6n + w0
    let fall0 = end0 + 0.1n
    let end1 = 55.6n + w1
    let fall1 = end1 + 0.1n
    alter @vtest[pwl] = [ 0 0 6.5n 0 6.6n $&supply $&end0 $&supply $&fall0 0 55.5n 0 55.6n $&supply $&end1 $&supply $&fall1 0 ]
    tran 0.1n 97n
    let trial_open0 = -1
    let trial_close0 = -1
    let trial_open1 = -1
    let trial_close1 = -1
    meas tran trial_open0 when v(wwl)=$&half rise=1 from=5n to=30n
    meas tran trial_close0 when v(wwl)=$&half fall=1 from=5n to=30n
    meas tran trial_open1 when v(wwl)=$&half rise=1 from=54n to=80n
    meas tran trial_close1 when v(wwl)=$&half fall=1 from=54n to=80n
    meas tran q0 find v(xrep.qb) at=46.3n
    meas tran q1 find v(xrep.qb) at=95.3n
    let pass0 = (q0 gt half) & (trial_open0 gt 0) & (trial_close0 gt trial_open0)
    let pass1 = (q1 lt half) & (trial_open1 gt 0) & (trial_close1 gt trial_open1)
    let width0 = trial_close0 - trial_open0
    let width1 = trial_close1 - trial_open1
    set run = $curplot
    setplot const
    let pass0 = {$run}.pass0
    let pass1 = {$run}.pass1
    if step lt 9
      if pass0
        let hi0 = w0
        let found[2*warm] = 1
        let minimum[2*warm] = {$run}.width0
      else
        let lo0 = w0
      end
      if pass1
        let hi1 = w1
        let found[2*warm + 1] = 1
        let minimum[2*warm + 1] = {$run}.width1
      else
        let lo1 = w1
      end
    else
      if found[2*warm] eq 0
        let minimum[2*warm] = {$run}.width0
      end
      if found[2*warm + 1] eq 0
        let minimum[2*warm + 1] = {$run}.width1
      end
      let found[2*warm] = pass0 & pass1
      let found[2*warm + 1] = pass0 & pass1
    end
    destroy $run
    if (step eq 8) & found[2*warm] & found[2*warm + 1]
      let step = 9
    end
    let step = step + 1
  end
  let warm = warm + 1
end

* Kept code at the warm die, through the pulse generator in the controller's sequence
alter rgen = 1
alter rsrc = 1g
alter @vwen[pwl] = [ 0 0 0.3n 0 0.4n $&supply 10.3n $&supply 10.4n 0 60.3n 0 60.4n $&supply 70.3n $&supply 70.4n 0 120.3n 0 120.4n $&supply 130.3n $&supply 130.4n 0 ]
alter @vren[pwl] = [ 0 0 40.3n 0 40.4n $&supply 41.8n $&supply 41.9n 0 100.3n 0 100.4n $&supply 101.8n $&supply 101.9n 0 160.3n 0 160.4n $&supply 161.8n $&supply 161.9n 0 ]
alter @vd[pwl] = [ 0 0 50n 0 50.1n $&supply 110n $&supply 110.1n 0 ]
let kept_pulse_hot = -1
let hot_write_errors = 3
if kept lt 8
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  tran 0.1n 162n
  let kept_open = -1
  let kept_close = -1
  meas tran kept_open when v(wwl)=$&half rise=1
  meas tran kept_close when v(wwl)=$&half fall=1
  meas tran qa find v(xrep.qb) at=41.3n
  meas tran qb find v(xrep.qb) at=101.3n
  meas tran qc find v(xrep.qb) at=161.3n
  let errors = (qa lt half) + (qb gt half) + (qc lt half)
  let width = -1
  if (kept_open gt 0) & (kept_close gt kept_open)
    let width = kept_close - kept_open
  end
  set run = $curplot
  setplot const
  let kept_pulse_hot = {$run}.width
  let hot_write_errors = {$run}.errors
  destroy $run
end

* Figures only from searches and edges that were found
echo "first_pass_code = $&first_pass"
if kept lt 8
  echo "kept_code = $&kept"
  echo "cold_write_errors = $&cold_write_errors"
  echo "hot_write_errors = $&hot_write_errors"
end
if kept_pulse_cold gt 0
  let kept_pulse_ns = kept_pulse_cold*1e9
  echo "kept_pulse_ns = $&kept_pulse_ns"
end
if kept_pulse_hot gt 0
  let kept_pulse_hot_ns = kept_pulse_hot*1e9
  echo "kept_pulse_hot_ns = $&kept_pulse_hot_ns"
end
if found[0] & found[1]
  let b0_write0_ns = minimum[0]*1e9
  let b0_write1_ns = minimum[1]*1e9
  echo "b0_write0_ns = $&b0_write0_ns"
  echo "b0_write1_ns = $&b0_write1_ns"
  let b0_pulse = minimum[0]
  if minimum[1] gt b0_pulse
    let b0_pulse = minimum[1]
  end
  if kept_pulse_cold gt 0
    let kept_margin = kept_pulse_cold/b0_pulse
    echo "kept_margin = $&kept_margin"
  end
end
if found[2] & found[3]
  let b0_write0_hot_ns = minimum[2]*1e9
  let b0_write1_hot_ns = minimum[3]*1e9
  echo "b0_write0_hot_ns = $&b0_write0_hot_ns"
  echo "b0_write1_hot_ns = $&b0_write1_hot_ns"
  let b0_pulse_hot = minimum[2]
  if minimum[3] gt b0_pulse_hot
    let b0_pulse_hot = minimum[3]
  end
  if kept_pulse_hot gt 0
    let drift_margin = kept_pulse_hot/b0_pulse_hot
    echo "drift_margin = $&drift_margin"
  end
end
.endc
.end
