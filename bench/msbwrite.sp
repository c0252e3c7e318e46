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

* Calibration gives the controller's result, the first code whose writes of 0, 1 and 0 into the
* replica all read back (QB checked 1 ns into each read, when the core's sense amplifier has
* decided), plus one. A longer code never writes worse, so we start at code 2, where most samples
* first pass, and step down to the last passing code or up to the first one. The b7 cell takes the
* same data, and its writes of 1 and 0 are judged at the kept code.
.control
save wwl xrep.q xrep.qb xp1b7.q xp1b7.qb
setplot const
let supply = @vdd[dc]
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply

* Step plan
* The largest step is 0.1 ns, as in the pulse testbench, except in the idle cycle after each
* write. There it is tstop/50 (1.96 ns with nostepsizelimit set) from 1 ns after WEN falls, once
* both cells sit within 20% of VDD of the rails they were written to, until REN rises. We keep
* 0.1 ns through each write cycle and the line's reset at WEN fall, because coarser steps there
* moved the next pulse by up to 0.7%, and from each read to the next write, because a marginal
* write 3 followed the cell's state after read 2 to the microvolt. The run stops at every change
* of step, and ngspice reads nostepsizelimit again on each resume. Timed stops fall only on source
* edges, which are breakpoints anyway, so a run that never coarsens matches an uninterrupted one
* to a few microvolts.
* Edges with their actions (0 REN rises, 1 WEN falls, 2 REN falls and QB is read back) and the
* data being written (1 for a 0, 2 for a 1)
compose edges values 10.3n 24.3n 25.9n 46.3n 60.3n 61.9n 82.3n 96.3n
compose actions values 1 0 2 1 0 2 1 0
compose data values 1 1 1 2 2 2 1 1

let tried = vector(8)*0
let passed = vector(8)*0
let complete = vector(8)*0
let width = vector(8)*0
let msb_fails = vector(8)*0
let first_pass = -1
let kept = -1
let lost = 0
let code = 2
let done = 0
while done eq 0
  let v2 = floor(code/4)*supply
  let v1 = (floor(code/2) - 2*floor(code/4))*supply
  let v0 = (code - 2*floor(code/2))*supply
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2

  * One run of the sequence
  * ngspice drops a timed stop that lies before the last run's end, so the run first stops after
  * two points and sets its timed stops then, from its own plot, where stop looks up time. A
  * search run ends at its first failing read-back.
  let edge = 0
  let written = 1
  let awaited = 0
  let reset_end = 0
  let checking = 0
  let started = 0
  let failed = 0
  unset nostepsizelimit
  while 1
    * delete all drops the saves too, so they are set again
    if started
      setplot $run
    end
    delete all
    save wwl xrep.q xrep.qb xp1b7.q xp1b7.qb
    if started
      let index = edge
      while index lt length(edges)
        let stop_at = edges[index]
        stop when time = $&stop_at
        let index = index + 1
      end
      if awaited eq 1
        stop when xrep.qb > $&high when xrep.q < $&low when xp1b7.qb > $&high when xp1b7.q < $&low when wwl < $&low
      end
      if awaited eq 2
        stop when xrep.qb < $&low when xrep.q > $&high when xp1b7.qb < $&low when xp1b7.q > $&high when wwl < $&low
      end
      if reset_end gt 0
        let stop_count = length(time) + 20
        stop after $&stop_count
      end
      setplot const
      resume
    else
      stop after 2
      setplot const
      tran 0.1n 98n
      set run = $curplot
    end
    setplot $run
    let last = length(time) - 1
    let last_time = time[last]
    setplot const
    let now = {$run}.last_time
    if abs(now - 98n) lt 1p
      break
    end
    let at_edge = 0
    if edge lt length(edges)
      let at_edge = abs(now - edges[edge]) lt 1p
    end

    if started eq 0
      let started = 1
    else
      if at_edge

        * Edge stop
        let action = actions[edge]
        let written = data[edge]
        let awaited = 0
        let reset_end = 0
        unset nostepsizelimit
        if action eq 1
          let reset_end = now + 1n
        end
        if action eq 2
          let checking = 1
        end
        let edge = edge + 1
      else
        if reset_end gt 0
          if now ge reset_end
            let reset_end = 0
            let checking = 1
          end
        else
          * Settling stop
          if awaited gt 0
            let action = 4
            let checking = 1
          else
            let lost = 1
            break
          end
        end
      end

      * Cell check and read-back
      if checking
        let checking = 0
        setplot $run
        let sample_q = v(xrep.q)[last]
        let sample_qb = v(xrep.qb)[last]
        let sample_mq = v(xp1b7.q)[last]
        let sample_mqb = v(xp1b7.qb)[last]
        let sample_wordline = v(wwl)[last]
        setplot const
        let q = {$run}.sample_q
        let qb = {$run}.sample_qb
        let mq = {$run}.sample_mq
        let mqb = {$run}.sample_mqb
        let wordline = {$run}.sample_wordline
        if written eq 1
          let settled = (q lt low) & (qb gt high) & (mq lt low) & (mqb gt high)
        else
          let settled = (q gt high) & (qb lt low) & (mq gt high) & (mqb lt low)
        end
        if action eq 1
          if settled
            set nostepsizelimit
          else
            let awaited = written
          end
        end
        if action eq 4
          if settled & (wordline lt low)
            let awaited = 0
            set nostepsizelimit
          else
            let lost = 1
            break
          end
        end
        * The measure is unlet at once, so that a failed one can never leave an old value
        if (action eq 2) & (kept lt 0)
          let read_at = now - 0.6n
          setplot $run
          meas tran sample_read find v(xrep.qb) at=$&read_at
          setplot const
          let read = {$run}.sample_read
          setplot $run
          unlet sample_read
          setplot const
          if written eq 1
            let failed = read lt half
          else
            let failed = read gt half
          end
          if failed
            break
          end
        end
      end
    end
  end
  setplot $run
  delete all
  save wwl xrep.q xrep.qb xp1b7.q xp1b7.qb
  setplot const
  if (failed eq 0) & (abs(now - 98n) gt 1p)
    let lost = 1
  end

  * Results of the run
  setplot $run
  meas tran open when v(wwl)=$&half rise=1
  meas tran close when v(wwl)=$&half fall=1
  let code_width = close - open
  let code_written = 0
  let code_fails = 0
  if (failed eq 0) & (lost eq 0)
    meas tran ra find v(xrep.qb) at=25.3n
    meas tran rb find v(xrep.qb) at=61.3n
    meas tran rc find v(xrep.qb) at=97.3n
    meas tran sb find v(xp1b7.qb) at=61.3n
    meas tran sc find v(xp1b7.qb) at=97.3n
    let code_written = (ra gt half) & (rb lt half) & (rc gt half)
    let code_fails = (sb gt half) + (sc lt half)
  end
  setplot const
  let tried[code] = 1
  let passed[code] = {$run}.code_written
  let complete[code] = (failed eq 0) & (lost eq 0)
  let width[code] = {$run}.code_width
  let msb_fails[code] = {$run}.code_fails
  destroy $run

  * Next code
  if lost
    let done = 1
  else
    if kept lt 0
      if passed[code]
        if code eq 0
          let first_pass = 0
        else
          if tried[code - 1]
            let first_pass = code
          else
            let code = code - 1
          end
        end
      else
        if code eq 7
          let first_pass = 8
        else
          if tried[code + 1]
            let first_pass = code + 1
          else
            let code = code + 1
          end
        end
      end
      if first_pass ge 0
        let kept = first_pass + 1
        if kept gt 7
          let kept = 7
        end
        if complete[kept]
          let done = 1
        else
          let code = kept
        end
      end
    else
      let done = 1
    end
  end
end

if lost
  echo "error: a run stopped where no stop was set"
else
  let failures = msb_fails[kept]
  let kept_pulse_ns = width[kept]*1e9
  echo "failures = $&failures"
  echo "kept_code = $&kept"
  echo "kept_pulse_ns = $&kept_pulse_ns"
  echo "first_pass_code = $&first_pass"
end
.endc
.end
