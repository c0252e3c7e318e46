SUMAC sense tile: input offset at the sensing common mode

* offset_mv is RBL minus DRBL at the decision threshold, bisected over one sample's
* mismatch. Both bitlines start from .ic and float with their real load, so kickback
* acts as it does in the array.
.param vdd=1.4
.param vcm={vdd-0.3}
.param vdiff=0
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

.ic v(rbl)={vcm+vdiff/2} v(drbl)={vcm-vdiff/2}

.control
save v(vdd) v(dout) v(sae) v(xsense.outr) v(xsense.outd)
set lo = -0.1
set hi = 0.1

* bracket: RBL below DRBL must read 1, above must read 0, on DOUT itself
set bracket_lo = 0
set bracket_hi = 0
alterparam vdiff = $lo
reset
tran 20p 6n
meas tran sae_low when v(sae)={0.1*vdd} rise=1
meas tran sae_high when v(sae)={0.9*vdd} rise=1
let sae_edge_ps = (sae_high - sae_low)*1e12
set sae_edge = "$&sae_edge_ps"
let dq = v(dout)[length(v(dout))-1]
if dq gt 0.8*v(vdd)[0]
  set bracket_lo = 1
end
alterparam vdiff = $hi
reset
tran 20p 6n
let dq = v(dout)[length(v(dout))-1]
if dq lt 0.2*v(vdd)[0]
  set bracket_hi = 1
end

* bisection on the StrongARM outputs
set n = 0
while $n < 9
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vdiff = $mid
  reset
  tran 20p 4n
  let split = v(xsense.outr) - v(xsense.outd)
  let one = split[length(split)-1] gt 0
  if one
    set lo = $mid
  else
    set hi = $mid
  end
  let n = $n + 1
  set n = "$&n"
end

* Print nothing when the bracket fails, so that the run fails.
set good = 0
if $bracket_lo eq 1
  if $bracket_hi eq 1
    set good = 1
  end
end
if $good eq 1
  let offset = ($lo + $hi)/2*1000
  echo "offset_mv = $&offset"
  echo "sae_edge_ps = $sae_edge"
else
  echo "error: the decision does not change within +-100 mV"
end
.endc
.end
