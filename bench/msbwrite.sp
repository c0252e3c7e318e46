SUMAC MSB write at the calibrated code, one mismatch sample
.param vdd=1.4
.options klu

* Wire loads of the drawn array and replica column as extracted (WWL 33.3 fF, WWLB 29.0 fF,
* RWL 34.7 fF over the array and about 2 fF more over the replica; WBL 13.6 fF in a b0 column and
* 19.4 fF in a b7 column), with 10 um from the drivers and the WPULSE bus along 16 rows
.subckt msbwrite_bench_wires WPULSE WWL WWLB RWL WBLR WBL7 WBLP
cwp WPULSE 0 6.6f
cwwl WWL 0 35.5f
cwwlb WWLB 0 31.0f
crwl RWL 0 36.9f
cblr WBLR 0 15.1f
cbl7 WBL7 0 20.9f
cblp WBLP 0 20.9f
.ends

vdd vdd 0 {vdd}

* The controller's sequence for one code: W0, idle, R, W1, idle, R, W0, idle, R. CLK is high for
* 10 ns as in the macro, but its low phase is cut to 2 ns to save run time: only the line's reset
* acts in it. WEN rises 0.3 ns after CLK in each write cycle and REN for 1.5 ns in each read cycle.
vwen wen_s 0 pwl(0 0 0.3n 0 0.4n {vdd} 10.3n {vdd} 10.4n 0 36.3n 0 36.4n {vdd} 46.3n {vdd} 46.4n 0
+ 72.3n 0 72.4n {vdd} 82.3n {vdd} 82.4n 0)
rwen wen_s wen 200
vren ren_s 0 pwl(0 0 24.3n 0 24.4n {vdd} 25.8n {vdd} 25.9n 0 60.3n 0 60.4n {vdd} 61.8n {vdd} 61.9n 0
+ 96.3n 0 96.4n {vdd} 97.8n {vdd} 97.9n 0)
rren ren_s ren 200
vd d_s 0 pwl(0 0 35n 0 35.1n {vdd} 47n {vdd} 47.1n 0)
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
xrow sel sel ren wpulse rwl wwl wwlb vdd 0 sumac_rowdriver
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
* replica and reading each back after an idle cycle (QB checked 1 ns into the read, when the
* core's sense amplifier has decided), until one code past the first that passes.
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
  tran 0.1n 98n 0 0.1n
  meas tran open when v(wwl)=$&half rise=1
  meas tran close when v(wwl)=$&half fall=1
  let width = close - open
  meas tran ra find v(xrep.qb) at=25.3n
  meas tran rb find v(xrep.qb) at=61.3n
  meas tran rc find v(xrep.qb) at=97.3n
  meas tran sb find v(xp1b7.qb) at=61.3n
  meas tran sc find v(xp1b7.qb) at=97.3n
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
