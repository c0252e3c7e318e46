SUMAC sense tile: input offset at the sensing common mode

* offset_mv is RBL minus DRBL at the decision threshold, searched over one sample's
* mismatch. Both bitlines start at the sensing common mode and float with their real load,
* so kickback acts as it does in the array.
.param vdd=1.4
.param vcm={vdd-0.3}
.options noinit

* supply
Vdd vdd 0 {vdd}

* precharge and dummy wordline held off
Vpreb preb_src 0 {vdd}
Rpreb preb_src preb 200
Vdrwl drwl_src 0 0
Rdrwl drwl_src drwl 200

* Sense enable from the core's own timing block in a read cycle, so the edge is the one that
* the core gives at this corner. The cycle starts from a CLK edge, so the timing block's state does
* not hang on the operating point. TRBL is pulled down as the replica stacks would, and the other
* 16 tiles load SAE through their tail switches and output resets.
Vclk clk_src 0 pwl(0 0 0.1n 0 0.2n {vdd})
Rclk clk_src clk 200
Vwe we_src 0 0
Rwe we_src we 200
Vce ce_src 0 {vdd}
Rce ce_src ce 200
Vtrbl trbl_src 0 pwl(0 {vdd} 0.4n {vdd} 0.8n 0)
Rtrbl trbl_src trbl 1k
Xtiming clk we ce clkl clklb preb_core ren drwl_core sae wen trbl vdd 0 sumac_timing
* SAE wire between the tiles (11.1 fF) and inside the 16 other drawn tiles (2.9 fF each)
Csae sae 0 57.6f
Xtails 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xresets vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46

* bitline loads: 16 read nfet drains, the drawn array's RBL wire (9.8 fF) and 10 um to the tile
* on RBL; only the 10 um on DRBL, since the tile carries DRBL's wire and junctions itself
Xrbl_drains rbl 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Crbl rbl 0 11.3f
Cdrbl drbl 0 1.5f

* device under test and its output load
Xsense rbl drbl drwl preb sae dout vdd 0 sumac_sense
Cdout dout 0 20f

* The SR latch starts with DOUT low, so the first bracket must drive it high. Left to the
* operating point, it sometimes sat between its states at ff and kicked DRBL while it settled.
.ic v(xsense.q)=0 v(xsense.qb)={vdd}

* Bitline start. The operating point ties each bitline to its start source through 1 kH, a
* short at DC. In the 6 ns of a transient the inductor's current moves by about 1 pA, under
* 1 uV on a bitline, so the bitlines float as they did from .ic. alter then sets the
* differential without a reset, which would parse the circuit and its models again.
Vcm cm 0 {vcm}
Vrbl_half rbl_start cm 0
Vdrbl_half cm drbl_start 0
Lrbl rbl_start rbl 1k
Ldrbl drbl_start drbl 1k

* The decision is the sign of OUTR minus OUTD at 4 ns. The search keeps a bracket on it and
* places each point by a secant on the split at the latest time at which both points of a pair
* were still below half VDD, which takes about four transients against nine for a bisection. It
* stops when the bracket is 200 mV / 512 wide and reports the same secant between its ends.
.control
save v(vdd) v(dout) v(sae) v(xsense.outr) v(xsense.outd)
set resolution = 3.90625e-4
set nudge0 = 1e-4
set nudge = $nudge0
set bracket_lo = 0
set bracket_hi = 0
set converged = 0
set n = 0
while $n lt 24

  * Brackets on DOUT (RBL below DRBL must read 1, above must read 0), then the search. The SAE
  * edge is measured on the first bracket at a 20 ps step, and 50 ps serves the rest (design
  * notes, Offset bench time).
  if $n eq 0
    set x = -0.1
    set tstep = 20p
    set tstop = 6n
  end
  if $n eq 1
    set x = 0.1
    set tstep = 50p
    set tstop = 6n
  end
  if $n gt 1
    set tstep = 50p
    set tstop = 4n

    * pair: the bracket ends, or the last two points if both stayed undecided longer
    let ends_worst = $au - abs($af)/2
    if $bu - abs($bf)/2 lt ends_worst
      let ends_worst = $bu - abs($bf)/2
    end
    let recent_worst = $last_u - abs($last_f)/2
    if $earlier_u - abs($earlier_f)/2 lt recent_worst
      let recent_worst = $earlier_u - abs($earlier_f)/2
    end
    set x1 = $ax
    set plot1 = $aplot
    set m1 = $am
    set u1 = $au
    set x2 = $bx
    set plot2 = $bplot
    set m2 = $bm
    set u2 = $bu
    if recent_worst gt ends_worst
      set x1 = $earlier_x
      set plot1 = $earlier_plot
      set m1 = $earlier_m
      set u1 = $earlier_u
      set x2 = $last_x
      set plot2 = $last_plot
      set m2 = $last_m
      set u2 = $last_u
      if $last_x lt $earlier_x
        set x1 = $last_x
        set plot1 = $last_plot
        set m1 = $last_m
        set u1 = $last_u
        set x2 = $earlier_x
        set plot2 = $earlier_plot
        set m2 = $earlier_m
        set u2 = $earlier_u
      end
    end

    * secant at the latest time at which both splits are below half VDD
    let k = $u1
    if $u2 lt k
      let k = $u2
    end
    let i1 = k*$m1
    let i2 = k*$m2
    set i1 = "$&i1"
    set i2 = "$&i2"
    let split1 = {$plot1}.split[$i1]
    let split2 = {$plot2}.split[$i2]
    let zero = ($ax + $bx)/2
    if split1 - split2 gt 1e-3
      let zero = $x1 + ($x2 - $x1)*split1/(split1 - split2)
    end

    * Aim a little past the estimate, towards the farther bracket end, so that the next point
    * is likely to replace that end and not the nearer one.
    set side = -1
    if $bx - zero gt zero - $ax
      set side = 1
    end
    let target = zero + $side*$nudge
    let margin = $nudge
    if margin gt ($bx - $ax)/4
      let margin = ($bx - $ax)/4
    end
    if target lt $ax + margin
      let target = $ax + margin
    end
    if target gt $bx - margin
      let target = $bx - margin
    end
    set x = "$&target"
  end

  * one decision
  let half = $x/2
  alter vrbl_half = half
  alter vdrbl_half = half
  tran $tstep $tstop
  let dq = v(dout)[length(v(dout))-1]

  if $n eq 0
    meas tran sae_low when v(sae)={0.1*vdd} rise=1
    meas tran sae_high when v(sae)={0.9*vdd} rise=1
    let sae_edge_ps = (sae_high - sae_low)*1e12
    set sae_edge = "$&sae_edge_ps"
    let half_vdd = v(vdd)[0]/2
    set half_vdd = "$&half_vdd"
    if dq gt 0.8*v(vdd)[0]
      set bracket_lo = 1
    end
  end
  if $n eq 1
    if dq lt 0.2*v(vdd)[0]
      set bracket_hi = 1
    end
  end

  * split on a uniform time scale: m points a 100 ps, u the last 100 ps step below half VDD
  linearize v(xsense.outr) v(xsense.outd)
  set xplot = $curplot
  let split = v(xsense.outr) - v(xsense.outd)
  let m = 1e-10/(time[1] - time[0])
  let m = floor(m + 0.5)
  let position = vector(length(split))
  let over = (abs(split) ge $half_vdd)*(position le 40*m)
  let u = floor((vecmin(position + 1e6*(1 - over)) - 1)/m)
  if u gt 40
    let u = 40
  end
  if u lt 0
    let u = 0
  end
  let last = 40*m
  set last = "$&last"
  let f = split[$last]
  set xm = "$&m"
  set xu = "$&u"
  set xf = "$&f"

  * bookkeeping: bracket ends a (split above zero) and b, and the last two points
  if $n eq 0
    set ax = $x
    set aplot = $xplot
    set am = $xm
    set au = $xu
    set af = $xf
  end
  if $n eq 1
    set bx = $x
    set bplot = $xplot
    set bm = $xm
    set bu = $xu
    set bf = $xf
    set earlier_x = $ax
    set earlier_plot = $aplot
    set earlier_m = $am
    set earlier_u = $au
    set earlier_f = $af
    set last_x = $bx
    set last_plot = $bplot
    set last_m = $bm
    set last_u = $bu
    set last_f = $bf
    * the split at 4 ns must agree with DOUT at both brackets
    if $af le 0
      break
    end
    if $bf ge 0
      break
    end
  end
  if $n gt 1
    set earlier_x = $last_x
    set earlier_plot = $last_plot
    set earlier_m = $last_m
    set earlier_u = $last_u
    set earlier_f = $last_f
    set last_x = $x
    set last_plot = $xplot
    set last_m = $xm
    set last_u = $xu
    set last_f = $xf
    let wider = 2*$nudge
    set wider = "$&wider"
    set nudge = $nudge0
    if $xf gt 0
      set ax = $x
      set aplot = $xplot
      set am = $xm
      set au = $xu
      set af = $xf
      if $side eq 1
        set nudge = $wider
      end
    else
      set bx = $x
      set bplot = $xplot
      set bm = $xm
      set bu = $xu
      set bf = $xf
      if $side eq -1
        set nudge = $wider
      end
    end
    if $bx - $ax le $resolution
      set converged = 1
      break
    end
  end
  let n = $n + 1
  set n = "$&n"
end

* Print nothing when a bracket fails or the search does not close, so that the run fails.
set good = 0
if $bracket_lo eq 1
  if $bracket_hi eq 1
    if $converged eq 1
      set good = 1
    end
  end
end
if $good eq 1

  * threshold: the same secant on the final bracket ends
  let k = $au
  if $bu lt k
    let k = $bu
  end
  let i1 = k*$am
  let i2 = k*$bm
  set i1 = "$&i1"
  set i2 = "$&i2"
  let split1 = {$aplot}.split[$i1]
  let split2 = {$bplot}.split[$i2]
  let zero = ($ax + $bx)/2
  if split1 - split2 gt 1e-3
    let zero = $ax + ($bx - $ax)*split1/(split1 - split2)
  end
  if zero lt $ax
    let zero = $ax
  end
  if zero gt $bx
    let zero = $bx
  end
  let offset = zero*1000
  echo "offset_mv = $&offset"
  echo "sae_edge_ps = $sae_edge"
else
  echo "error: no decision threshold found within +-100 mV"
end
.endc
.end
