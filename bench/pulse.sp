SUMAC write pulse: code widths, far-end wordline and minimum passing pulses
.param vdd=1.8
.options klu

* Estimated wire loads above the blocks
.subckt pulse_bench_wires WPULSE WWL WWLB RWL WBLR WBL7 WBLP
cwp WPULSE 0 6.5f
cwwl WWL 0 11.1f
cwwlb WWLB 0 11.1f
crwl RWL 0 11.1f
cblr WBLR 0 8f
cbl7 WBL7 0 8f
cblp WBLP 0 8f
.ends

vdd vdd 0 {vdd}

* Write enable 0.3 ns after each CLK rise (CLK high 0 to 10 ns, 20 ns period), data and code
vwen wen_s 0 pulse(0 {vdd} 0.3n 100p 100p 10n 20n)
rwen wen_s wen 200
vd d_s 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0)
rd d_s d 200
vc0 c0_s 0 0
rc0 c0_s c0 500
vc1 c1_s 0 0
rc1 c1_s c1 500
vc2 c2_s 0 0
rc2 c2_s c2 500
vsel vdd_s 0 {vdd}
rsel vdd_s sel 500
vlow low_s 0 0
rlow low_s low 500

* Pulse generator on the WPULSE bus of 16 row drivers
xpulse wen c0 c1 c2 wpulse_gen vdd 0 sumac_pulse
* The bus is fed either by the pulse generator or by the bisection source; the link that is
* not in use is set to 1 Gohm between analyses, never during one.
rgen wpulse_gen wpulse 1
vlong src_long 0 pulse(0 {vdd} 1n 100p 100p 1.5n 25n)
vtest src_test src_long pulse(0 {vdd} 6.5n 100p 100p 0.3n 25n)
rsrc src_test wpulse 1g

xrow sel sel low wpulse rwl wwl wwlb vdd 0 sumac_rowdriver
xidle1 low sel low wpulse i1r i1w i1b vdd 0 sumac_rowdriver
xidle2 low sel low wpulse i2r i2w i2b vdd 0 sumac_rowdriver
xidle3 low sel low wpulse i3r i3w i3b vdd 0 sumac_rowdriver
xidle4 low sel low wpulse i4r i4w i4b vdd 0 sumac_rowdriver
xidle5 low sel low wpulse i5r i5w i5b vdd 0 sumac_rowdriver
xidle6 low sel low wpulse i6r i6w i6b vdd 0 sumac_rowdriver
xidle7 low sel low wpulse i7r i7w i7b vdd 0 sumac_rowdriver
xidle8 low sel low wpulse i8r i8w i8b vdd 0 sumac_rowdriver
xidle9 low sel low wpulse i9r i9w i9b vdd 0 sumac_rowdriver
xidle10 low sel low wpulse i10r i10w i10b vdd 0 sumac_rowdriver
xidle11 low sel low wpulse i11r i11w i11b vdd 0 sumac_rowdriver
xidle12 low sel low wpulse i12r i12w i12b vdd 0 sumac_rowdriver
xidle13 low sel low wpulse i13r i13w i13b vdd 0 sumac_rowdriver
xidle14 low sel low wpulse i14r i14w i14b vdd 0 sumac_rowdriver
xidle15 low sel low wpulse i15r i15w i15b vdd 0 sumac_rowdriver

* Write drivers: the replica column, the b7 cell of pixel 1 (its column wire only), and one
* driver for the other row cells
xwdr d wen wblr vdd 0 sumac_writedriver
xwd7 d wen wbl7 vdd 0 sumac_writedriver
xwdp d wen wblp vdd 0 sumac_writedriver
xwires wpulse wwl wwlb rwl wblr wbl7 wblp pulse_bench_wires

* Row cells
xp0b0 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b0
xp0b1 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b1
xp0b2 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b2
xp0b3 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b3
xp0b4 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b4
xp0b5 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b5
xp0b6 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b6
xp0b7 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b7
xp1b0 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b0
xp1b1 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b1
xp1b2 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b2
xp1b3 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b3
xp1b4 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b4
xp1b5 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b5
xp1b6 wblp vdd wwl wwlb rwl vdd 0 sumac_cell_b6
xp1b7 wbl7 vdd wwl wwlb rwl vdd 0 sumac_cell_b7
xrep wblr vdd wwl wwlb rwl vdd 0 sumac_cell_b0

* Other rows of the replica column, wordlines off
xcr1 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr2 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr3 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr4 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr5 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr6 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr7 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr8 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr9 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr10 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr11 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr12 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr13 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr14 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0
xcr15 wblr vdd 0 vdd 0 vdd 0 sumac_cell_b0

.ic v(xrep.q)={vdd} v(xrep.qb)=0 v(xp1b7.q)={vdd} v(xp1b7.qb)=0

.control
save vdd wen wwl wwlb wblr xrep.qb xp1b7.qb
op
set run = $curplot
setplot const
let supply = {$run}.v(vdd)
destroy $run
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* Codes through the pulse generator: W0, W1, W0, one cycle each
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
  tran 0.1n 60n
  meas tran open when v(wwl)=$&half rise=1
  meas tran close when v(wwl)=$&half fall=1
  let code_width = close - open
  meas tran qa find v(xrep.qb) at=19.5n
  meas tran qb find v(xrep.qb) at=39.5n
  meas tran qc find v(xrep.qb) at=59.5n
  let written = (qa gt half) & (qb lt half) & (qc gt half)
  if code eq 7
    meas tran e10 when v(wwl)=$&low rise=1
    meas tran e90 when v(wwl)=$&high rise=1
    meas tran wlb_open when v(wwlb)=$&half fall=1
    meas tran wlb_close when v(wwlb)=$&half rise=1
    meas tran wbl_valid when v(wblr)=$&high rise=1
    meas tran wl_open1 when v(wwl)=$&half rise=2
    let edge = e90 - e10
    let skew = abs(wlb_open - open)
    if abs(wlb_close - close) gt skew
      let skew = abs(wlb_close - close)
    end
    let wbl = wbl_valid - 20n
    let wbl_lead = wl_open1 - wbl_valid
    let c7_margin = 10n - close
  end
  set run = $curplot
  setplot const
  let width[code] = {$run}.code_width
  let written = {$run}.written
  if written & (first_pass eq 8)
    let first_pass = code
  end
  if code eq 7
    let wl_edge_ps = {$run}.edge*1e12
    let skew_ps = {$run}.skew*1e12
    let wbl_ns = {$run}.wbl*1e9
    let wbl_to_wwl_ns = {$run}.wbl_lead*1e9
    let c7_margin_ns = {$run}.c7_margin*1e9
  end
  destroy $run
  let code = code + 1
end

* Minimum passing pulse: the bus is driven by the bisection source, WEN stays high,
* and each run writes 1 (long, 5 ns cycle), 0 (test, 20 ns), 0 (long, 5 ns), 1 (test, 20 ns).
* A test write passes when QB is on its side at the end of its cycle, as when the controller
* reads the replica back in the next cycle, because the weak inverter resolves a marginal
* write slowly.
* A test pulse too short to reach VDD/2 at the cell leaves test_open and test_close unmeasured.
alter rgen = 1g
alter rsrc = 200
alter @vwen[pulse] = [ $&supply $&supply 0 100p 100p 100n 200n ]
alter @vd[pwl] = [ 0 $&supply 5n $&supply 5.1n 0 30n 0 30.1n $&supply ]
let found = vector(2)
let minimum = vector(2)
let source_b0 = 2n
let cell = 0
while cell lt 2
  let lo = 0
  if cell eq 0
    let hi = 2n
  else
    let hi = source_b0
  end
  let step = 0
  while step lt 9
    if step eq 0
      let w = hi
    else
      let w = (lo + hi)/2
    end
    alter @vtest[pulse] = [ 0 $&supply 6.5n 100p 100p $&w 25n ]
    tran 0.1n 50n
    meas tran test_open when v(wwl)=$&half rise=1 from=5n to=25n
    meas tran test_close when v(wwl)=$&half fall=1 from=5n to=25n
    if cell eq 0
      meas tran q0 find v(xrep.qb) at=24.9n
      meas tran q1 find v(xrep.qb) at=49.9n
    else
      meas tran q0 find v(xp1b7.qb) at=24.9n
      meas tran q1 find v(xp1b7.qb) at=49.9n
    end
    let pass = (q0 gt half) & (q1 lt half)
    set run = $curplot
    setplot const
    let pass = {$run}.pass
    if pass
      let hi = w
      let found[cell] = 1
      let minimum[cell] = {$run}.test_close - {$run}.test_open
      if cell eq 0
        let source_b0 = w
      end
    else
      let lo = w
      if step eq 0
        let step = 9
      end
    end
    destroy $run
    let step = step + 1
  end
  let cell = cell + 1
end

echo "wl_edge_ps = $&wl_edge_ps"
echo "skew_ps = $&skew_ps"
echo "wbl_ns = $&wbl_ns"
echo "wbl_to_wwl_ns = $&wbl_to_wwl_ns"
echo "c7_margin_ns = $&c7_margin_ns"
let ns = width[0]*1e9
echo "pulse_ns_c0 = $&ns"
let ns = width[1]*1e9
echo "pulse_ns_c1 = $&ns"
let ns = width[2]*1e9
echo "pulse_ns_c2 = $&ns"
let ns = width[3]*1e9
echo "pulse_ns_c3 = $&ns"
let ns = width[4]*1e9
echo "pulse_ns_c4 = $&ns"
let ns = width[5]*1e9
echo "pulse_ns_c5 = $&ns"
let ns = width[6]*1e9
echo "pulse_ns_c6 = $&ns"
let ns = width[7]*1e9
echo "pulse_ns_c7 = $&ns"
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
if found[0] & found[1]
  let b0_pulse_ns = minimum[0]*1e9
  let b7_pulse_ns = minimum[1]*1e9
  let b7_ratio = minimum[1]/minimum[0]
  let edge_ratio = minimum[0]/(wl_edge_ps*1e-12)
  echo "b0_pulse_ns = $&b0_pulse_ns"
  echo "b7_pulse_ns = $&b7_pulse_ns"
  echo "b7_ratio = $&b7_ratio"
  echo "edge_ratio = $&edge_ratio"
end
.endc
.end
