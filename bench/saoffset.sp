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

* precharge and dummy wordline held off, sense enable edge of 100 ps
Vpreb preb_src 0 {vdd}
Rpreb preb_src preb 200
Vdrwl drwl_src 0 0
Rdrwl drwl_src drwl 200
Vsae sae_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
Rsae sae_src sae 200

* bitline loads: 16 read nfet drains and wire on RBL, wire on DRBL
* (the tile carries the junctions of DRBL itself)
Xrbl_drains rbl 0 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.35 ad=1.9488 as=1.9488 pd=22.72 ps=22.72
Crbl rbl 0 8.028f
Cdrbl drbl 0 8.028f

* device under test and its output load
Xsense rbl drbl drwl preb sae dout vdd 0 sumac_sense
Cdout dout 0 20f

.ic v(rbl)={vcm+vdiff/2} v(drbl)={vcm-vdiff/2}

.control
save v(vdd) v(dout) v(xsense.outr) v(xsense.outd)
set lo = -0.1
set hi = 0.1

* bracket: RBL below DRBL must read 1, above must read 0, on DOUT itself
set bracket_lo = 0
set bracket_hi = 0
alterparam vdiff = $lo
reset
tran 20p 2.5n
let dq = v(dout)[length(v(dout))-1]
if dq gt 0.8*v(vdd)[0]
  set bracket_lo = 1
end
alterparam vdiff = $hi
reset
tran 20p 2.5n
let dq = v(dout)[length(v(dout))-1]
if dq lt 0.2*v(vdd)[0]
  set bracket_hi = 1
end

* bisection on the StrongARM outputs
set n = 0
while $n < 11
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam vdiff = $mid
  reset
  tran 20p 1.3n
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
else
  echo "error: the decision does not change within +-100 mV"
end
.endc
.end
