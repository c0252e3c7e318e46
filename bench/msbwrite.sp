SUMAC MSB write at the calibrated code, one mismatch sample
.param vdd=1.4
.options klu

* Estimated wire loads above the blocks
.subckt msbwrite_bench_wires WPULSE WWL WWLB RWL WBLR WBL7 WBLP
cwp WPULSE 0 6.5f
cwwl WWL 0 11.1f
cwwlb WWLB 0 11.1f
crwl RWL 0 11.1f
cblr WBLR 0 8f
cbl7 WBL7 0 8f
cblp WBLP 0 8f
.ends

vdd vdd 0 {vdd}

* Write enable 0.3 ns after each CLK rise, data 0, 1, 0. CLK is high for 10 ns as in the
* macro, but its low phase is cut to 2 ns to save run time: only the line's reset acts in it.
vwen wen_s 0 pulse(0 {vdd} 0.3n 100p 100p 10n 12n)
rwen wen_s wen 200
vd d_s 0 pwl(0 0 11n 0 11.1n {vdd} 23n {vdd} 23.1n 0)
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

xpulse wen c0 c1 c2 wpulse vdd 0 sumac_pulse
xrow sel sel low wpulse rwl wwl wwlb vdd 0 sumac_rowdriver
* WPULSE gates of the other 15 row drivers (PL low, so their NAND output is high),
* each as one device of the summed width
xbusp vdd wpulse vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbusn vdd wpulse vdd 0 sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=6.525 as=6.525 pd=45.58 ps=45.58

* Write drivers: the replica column, the b7 column of pixel 1, and the other row cells;
* each column is carried as its wire only
xwdr d wen wblr vdd 0 sumac_writedriver
xwd7 d wen wbl7 vdd 0 sumac_writedriver
xwdp d wen wblp vdd 0 sumac_writedriver
xwires wpulse wwl wwlb rwl wblr wbl7 wblp msbwrite_bench_wires

* Row cells: the b7 of pixel 1, the b0 replica at the far end, and the write and read gates
* of the other 15 cells, each kind as one device of the summed width
xrowtn wblp wwl wblp 0 sky130_fd_pr__nfet_01v8 w=16.59 l=0.15 ad=4.811 as=4.811 pd=33.76 ps=33.76
xrowtp wblp wwlb wblp vdd sky130_fd_pr__pfet_01v8 w=22.89 l=0.15 ad=6.638 as=6.638 pd=46.36 ps=46.36
xrowrd 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.35 ad=1.827 as=1.827 pd=13.18 ps=13.18
xp1b7 wbl7 vdd wwl wwlb rwl vdd 0 sumac_cell_b7
xrep wblr vdd wwl wwlb rwl vdd 0 sumac_cell_b0

.ic v(xrep.q)={vdd} v(xrep.qb)=0 v(xp1b7.q)={vdd} v(xp1b7.qb)=0

* Calibration as the controller does it: codes from 0 up, each writing 0, 1, 0 into the
* replica (QB checked at the end of each cycle), until one code past the first that passes.
* The b7 cell takes the same data, and its writes of 1 and 0 are judged at the kept code.
.control
save vdd wwl xrep.qb xp1b7.qb
op
set run = $curplot
setplot const
let supply = {$run}.v(vdd)
destroy $run
let half = supply/2
let first_pass = 8
let kept = 7
let failures = 0
let kept_width = 0
let code = 0
let done = 0
while done eq 0
  let v2 = floor(code/4)*supply
  let v1 = (floor(code/2) - 2*floor(code/4))*supply
  let v0 = (code - 2*floor(code/2))*supply
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  tran 0.1n 36n 0 0.1n
  meas tran open when v(wwl)=$&half rise=1
  meas tran close when v(wwl)=$&half fall=1
  let width = close - open
  meas tran ra find v(xrep.qb) at=11.9n
  meas tran rb find v(xrep.qb) at=23.9n
  meas tran rc find v(xrep.qb) at=35.9n
  meas tran sb find v(xp1b7.qb) at=23.9n
  meas tran sc find v(xp1b7.qb) at=35.9n
  let written = (ra gt half) & (rb lt half) & (rc gt half)
  let msb_fails = (sb gt half) + (sc lt half)
  set run = $curplot
  setplot const
  let written = {$run}.written
  let msb_fails = {$run}.msb_fails
  let width = {$run}.width
  if written & (first_pass eq 8)
    let first_pass = code
    let kept = code + 1
    if kept gt 7
      let kept = 7
    end
  end
  if code eq kept
    let failures = msb_fails
    let kept_width = width
    let done = 1
  end
  destroy $run
  let code = code + 1
end

let kept_pulse_ns = kept_width*1e9
echo "failures = $&failures"
echo "kept_code = $&kept"
echo "kept_pulse_ns = $&kept_pulse_ns"
echo "first_pass_code = $&first_pass"
.endc
.end
