SUMAC write pulse: code widths, far-end wordline and minimum passing pulses
.param vdd=1.8
.options klu

.include write_chain.spice

.control
save vdd wen ren wwl wwlb wblr xrep.qb xp1b7.qb
op
set run = $curplot
setplot const
let supply = {$run}.v(vdd)
destroy $run
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* Codes through the pulse generator, in the controller's sequence. The replica is judged at 1 ns
* into each read cycle, when the core's sense amplifier has decided.
let width = vector(8)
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
  * same steps as the first 42 ns of the whole sequence, so its width is that of the long run.
  * Past the first passing code, one write gives the width.
  if first_pass eq 8
    tran 0.1n 42n
    meas tran qa find v(xrep.qb) at=41.3n
    let first_written = qa gt half
  else
    tran 0.1n 12n
    let first_written = 0
  end
  meas tran open when v(wwl)=$&half rise=1
  meas tran close when v(wwl)=$&half fall=1
  let code_width = close - open
  set run = $curplot
  setplot const
  let width[code] = {$run}.code_width
  let first_written = {$run}.first_written
  destroy $run

  * Whole sequence
  if first_written
    tran 0.1n 162n
    meas tran qa find v(xrep.qb) at=41.3n
    meas tran qb find v(xrep.qb) at=101.3n
    meas tran qc find v(xrep.qb) at=161.3n
    let written = (qa gt half) & (qb lt half) & (qc gt half)
    meas tran open when v(wwl)=$&half rise=1
    meas tran close when v(wwl)=$&half fall=1
    let code_width = close - open
    set run = $curplot
    setplot const
    let width[code] = {$run}.code_width
    let written = {$run}.written
    if written
      let first_pass = code
    end
    destroy $run
  end
  let code = code + 1
end

* Edges and skew of code 7, with the data at 1 so that WBL rises too
alter @vd[pwl] = [ 0 $&supply 200n $&supply ]
tran 0.1n 12n
meas tran open when v(wwl)=$&half rise=1
meas tran close when v(wwl)=$&half fall=1
meas tran e10 when v(wwl)=$&low rise=1
meas tran e90 when v(wwl)=$&high rise=1
meas tran wlb_open when v(wwlb)=$&half fall=1
meas tran wlb_close when v(wwlb)=$&half rise=1
meas tran wbl_valid when v(wblr)=$&high rise=1
let edge = e90 - e10
let skew = abs(wlb_open - open)
if abs(wlb_close - close) gt skew
  let skew = abs(wlb_close - close)
end
let wbl_lead = open - wbl_valid
let c7_margin = 10n - close
set run = $curplot
setplot const
let wl_edge_ps = {$run}.edge*1e12
let skew_ps = {$run}.skew*1e12
let wbl_ns = {$run}.wbl_valid*1e9
let wbl_to_wwl_ns = {$run}.wbl_lead*1e9
let c7_margin_ns = {$run}.c7_margin*1e9
destroy $run

* Minimum passing pulses: the bus is driven by the bisection source and WEN stays high. Each run
* writes 1 (long), then a test 0, an idle cycle and a read, then 0 (long), a test 1, an idle cycle
* and a read, as the controller reads back. The two test widths are bisected side by side.
* A test pulse too short to reach VDD/2 at the cell leaves its open and close unmeasured.
alter rgen = 1g
alter rsrc = 200
alter @vwen[pwl] = [ 0 $&supply 200n $&supply ]
alter @vd[pwl] = [ 0 $&supply 5n $&supply 5.1n 0 54n 0 54.1n $&supply ]
alter @vren[pwl] = [ 0 0 45.3n 0 45.4n $&supply 46.8n $&supply 46.9n 0 94.3n 0 94.4n $&supply 95.8n $&supply 95.9n 0 ]
let minimum = vector(4)
let found = vector(4)
let cell = 0
while cell lt 2
  let lo0 = 0
  let lo1 = 0
  if cell eq 0
    let hi0 = 2n
    let hi1 = 2n
  else
    let hi0 = source_b0_0
    let hi1 = source_b0_1
  end
  let top0 = hi0
  let top1 = hi1

  * The top of the bracket is simulated last, and only for a side that passed at none of the
  * eight halvings. Each trial is a run of its own, so the order leaves every figure as it was.
  let step = 1
  while step lt 10
    let w0 = (lo0 + hi0)/2
    let w1 = (lo1 + hi1)/2
    if step eq 9
      let w0 = top0
      let w1 = top1
    end
    let end0 = 6.6n + w0
    let fall0 = end0 + 0.1n
    let end1 = 55.6n + w1
    let fall1 = end1 + 0.1n
    alter @vtest[pwl] = [ 0 0 6.5n 0 6.6n $&supply $&end0 $&supply $&fall0 0 55.5n 0 55.6n $&supply $&end1 $&supply $&fall1 0 ]
    tran 0.1n 97n
    meas tran open0 when v(wwl)=$&half rise=1 from=5n to=30n
    meas tran close0 when v(wwl)=$&half fall=1 from=5n to=30n
    meas tran open1 when v(wwl)=$&half rise=1 from=54n to=80n
    meas tran close1 when v(wwl)=$&half fall=1 from=54n to=80n
    if cell eq 0
      meas tran q0 find v(xrep.qb) at=46.3n
      meas tran q1 find v(xrep.qb) at=95.3n
    else
      meas tran q0 find v(xp1b7.qb) at=46.3n
      meas tran q1 find v(xp1b7.qb) at=95.3n
    end
    let pass0 = q0 gt half
    let pass1 = q1 lt half
    set run = $curplot
    setplot const
    let pass0 = {$run}.pass0
    let pass1 = {$run}.pass1
    if step lt 9
      if pass0
        let hi0 = w0
        let found[2*cell] = 1
        let minimum[2*cell] = {$run}.close0 - {$run}.open0
      else
        let lo0 = w0
      end
      if pass1
        let hi1 = w1
        let found[2*cell + 1] = 1
        let minimum[2*cell + 1] = {$run}.close1 - {$run}.open1
      else
        let lo1 = w1
      end
    else
      if found[2*cell] eq 0
        let minimum[2*cell] = {$run}.close0 - {$run}.open0
      end
      if found[2*cell + 1] eq 0
        let minimum[2*cell + 1] = {$run}.close1 - {$run}.open1
      end
      let found[2*cell] = pass0 & pass1
      let found[2*cell + 1] = pass0 & pass1
    end
    destroy $run
    if (step eq 8) & found[2*cell] & found[2*cell + 1]
      let step = 9
    end
    let step = step + 1
  end
  if cell eq 0
    let source_b0_0 = hi0
    let source_b0_1 = hi1
  end
  let cell = cell + 1
end

echo "wl_edge_ps = $&wl_edge_ps"
echo "skew_ps = $&skew_ps"
echo "wbl_ns = $&wbl_ns"
echo "wbl_to_wwl_ns = $&wbl_to_wwl_ns"
echo "c7_margin_ns = $&c7_margin_ns"
let k = 0
while k lt 8
  let ns = width[k]*1e9
  echo "pulse_ns_c$&k = $&ns"
  let k = k + 1
end
let all_open = (width[0] gt 0) & (width[1] gt 0) & (width[2] gt 0) & (width[3] gt 0) & (width[4] gt 0) & (width[5] gt 0) & (width[6] gt 0) & (width[7] gt 0)
if all_open
  let min_step = 100
  let k = 1
  while k lt 8
    let ratio = width[k]/width[k-1]
    if ratio lt min_step
      let min_step = ratio
    end
    let k = k + 1
  end
  echo "min_step = $&min_step"
end
echo "first_pass_code = $&first_pass"
if found[0] & found[1] & found[2] & found[3]
  let b0_write0_ns = minimum[0]*1e9
  let b0_write1_ns = minimum[1]*1e9
  let b0_pulse = minimum[0]
  if minimum[1] gt b0_pulse
    let b0_pulse = minimum[1]
  end
  let b7_pulse = minimum[2]
  if minimum[3] gt b7_pulse
    let b7_pulse = minimum[3]
  end
  let b0_pulse_ns = b0_pulse*1e9
  let b7_pulse_ns = b7_pulse*1e9
  let b7_ratio = b7_pulse/b0_pulse
  let edge_ratio = b0_pulse/(wl_edge_ps*1e-12)
  echo "b0_write0_ns = $&b0_write0_ns"
  echo "b0_write1_ns = $&b0_write1_ns"
  echo "b0_pulse_ns = $&b0_pulse_ns"
  echo "b7_pulse_ns = $&b7_pulse_ns"
  echo "b7_ratio = $&b7_ratio"
  echo "edge_ratio = $&edge_ratio"
  if first_pass lt 7
    let kept = first_pass + 1
    let kept_code = kept
    let kept_pulse_ns = width[kept]*1e9
    let kept_margin = width[kept]/b0_pulse
    echo "kept_code = $&kept_code"
    echo "kept_pulse_ns = $&kept_pulse_ns"
    echo "kept_margin = $&kept_margin"
  end
end
.endc
.end
