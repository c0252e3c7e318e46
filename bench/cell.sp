SUMAC bit cell: hold against WBL = 0, then a read of Q = 1

* b0 and b7 hold Q = 1 on their own columns for 40 ns with the write gate off and WBL at
* 0 V, and are then read together on one row. Each RBL is precharged and loaded by its
* sense tile, with the other 15 read drains of the column and the wire.
.param vdd=1.8
.param rsource=200

* supply
Vdd vdd 0 {vdd}

* write side at rest: WBL at 0 V through the write driver's pull-down (300 to 400 ohm),
* WWL low, WWLB high
Vwbl wbl_src 0 0
Rwbl0 wbl_src wbl0 300
Rwbl7 wbl_src wbl7 300
Vwwl wwl_src 0 0
Rwwl wwl_src wwl {rsource}
Vwwlb wwlb_src 0 {vdd}
Rwwlb wwlb_src wwlb {rsource}

* precharge off at 40 ns, RWL up at 40.5 ns for 3 ns, edges of 100 ps
Vpreb preb_src 0 pwl(0 0 40n 0 40.1n {vdd})
Rpreb preb_src preb {rsource}
* RWL's top is listed every 10 ps for its first 0.3 ns. Each listed point is a breakpoint, so the
* steps stay short while the read current and the bump peak, and the hold runs at up to 0.5 ns.
Vrwl rwl_src 0 pwl(0 0 40.5n 0 40.60n {vdd} 40.61n {vdd} 40.62n {vdd} 40.63n {vdd} 40.64n {vdd}
+ 40.65n {vdd} 40.66n {vdd} 40.67n {vdd} 40.68n {vdd} 40.69n {vdd} 40.70n {vdd} 40.71n {vdd}
+ 40.72n {vdd} 40.73n {vdd} 40.74n {vdd} 40.75n {vdd} 40.76n {vdd} 40.77n {vdd} 40.78n {vdd}
+ 40.79n {vdd} 40.80n {vdd} 40.81n {vdd} 40.82n {vdd} 40.83n {vdd} 40.84n {vdd} 40.85n {vdd}
+ 40.86n {vdd} 40.87n {vdd} 40.88n {vdd} 40.89n {vdd} 40.90n {vdd} 43.5n {vdd} 43.6n 0)
Rrwl rwl_src rwl {rsource}
Vdrwl drwl_src 0 0
Rdrwl drwl_src drwl {rsource}
Vsae sae_src 0 0
Rsae sae_src sae {rsource}

* cells under test; the zero-volt source reads b0's current into RBL
Xb0 wbl0 rbl0_cell wwl wwlb rwl vdd 0 sumac_cell_b0
Xb7 wbl7 rbl7 wwl wwlb rwl vdd 0 sumac_cell_b7
Vread0 rbl0 rbl0_cell 0

* read bitlines: sense tile, the column's other 15 read drains, wire
Xsense0 rbl0 drbl0 drwl preb sae dout0 vdd 0 sumac_sense
Xsense7 rbl7 drbl7 drwl preb sae dout7 vdd 0 sumac_sense
Xdrains0 rbl0 0 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.35 ad=1.827 as=1.827 pd=21.3 ps=21.3
Xdrains7 rbl7 0 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.35 ad=1.827 as=1.827 pd=21.3 ps=21.3
Crbl0 rbl0 0 8.028f
Crbl7 rbl7 0 8.028f
Cdrbl0 drbl0 0 8.028f
Cdrbl7 drbl7 0 8.028f
Cdout0 dout0 0 20f
Cdout7 dout7 0 20f

* write bitline wire
Cwbl0 wbl0 0 8.028f
Cwbl7 wbl7 0 8.028f

* wordlines: wire, and the read gates of the row's other 15 cells
Cwwl wwl 0 11.148f
Cwwlb wwlb 0 11.148f
Crwl rwl 0 11.148f
Xrow_gates 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=6.3 l=0.35 ad=1.827 as=1.827 pd=21.3 ps=21.3

* stored Q = 1, and the sense latches in a known state
.ic v(xb0.q)={vdd} v(xb0.qb)=0 v(xb7.q)={vdd} v(xb7.qb)=0
.ic v(xsense0.q)=0 v(xsense0.qb)={vdd} v(xsense7.q)=0 v(xsense7.qb)={vdd}

.control
save v(vdd) v(rwl) v(xb0.q) v(xb0.qb) v(xb7.q) v(xb7.qb) i(vread0)
tran 10p 46n 0 0.5n
let supply = v(vdd)[0]

* A failed measure keeps the value that it had, so each one starts from -1 and is checked.
let q0_early = -1
let q7_early = -1
let q0 = -1
let q7 = -1
let qb0 = -1
let qb7 = -1
let qb0_rest = -1
let qb7_rest = -1
let qb0_peak = -1
let qb7_peak = -1
let i_peak = -1

* hold: Q and QB after 20 ns and after 40 ns of leakage
meas tran q0_early find v(xb0.q) at=20n
meas tran q7_early find v(xb7.q) at=20n
meas tran q0 find v(xb0.q) at=39.9n
meas tran q7 find v(xb7.q) at=39.9n
meas tran qb0 find v(xb0.qb) at=39.9n
meas tran qb7 find v(xb7.qb) at=39.9n

* read: QB's peak over its level before RWL rises, and b0's current into RBL
meas tran qb0_rest find v(xb0.qb) at=40.4n
meas tran qb7_rest find v(xb7.qb) at=40.4n
meas tran qb0_peak max v(xb0.qb) from=40.4n to=43.6n
meas tran qb7_peak max v(xb7.qb) from=40.4n to=43.6n
meas tran i_peak max i(vread0) from=40.4n to=43.6n

let measured = (q0_early ne -1) & (q7_early ne -1) & (q0 ne -1) & (q7 ne -1)
let measured = measured & (qb0 ne -1) & (qb7 ne -1) & (qb0_rest ne -1) & (qb7_rest ne -1)
let measured = measured & (qb0_peak ne -1) & (qb7_peak ne -1) & (i_peak ne -1)
let drift = abs(q0 - q0_early)
if abs(q7 - q7_early) gt drift
  let drift = abs(q7 - q7_early)
end

* Print nothing unless every measure succeeded and Q had settled.
if measured eq 0
  echo "error: a measure of the cell testbench failed"
else
  if drift gt 1m
    echo "error: Q was still moving after 40 ns of hold"
  else
    let hold_q_mv = q0*1000
    if q7 lt q0
      let hold_q_mv = q7*1000
    end
    let hold_drift_uv = drift*1e6
    let hold_errors = (q0 lt 0.8*supply) + (qb0 gt 0.2*supply) + (q7 lt 0.8*supply) + (qb7 gt 0.2*supply)
    echo "hold_q_mv = $&hold_q_mv"
    echo "hold_drift_uv = $&hold_drift_uv"
    echo "hold_errors = $&hold_errors"

*   A cell that lost its 1 shows no bump, so the read figures need the state to have held.
    if hold_errors eq 0
      let read_bump_mv = (qb0_peak - qb0_rest)*1000
      if (qb7_peak - qb7_rest)*1000 gt read_bump_mv
        let read_bump_mv = (qb7_peak - qb7_rest)*1000
      end
      let read_current_ua = i_peak*1e6
      echo "read_bump_mv = $&read_bump_mv"
      echo "read_current_ua = $&read_current_ua"
    end
  end
end
.endc
.end
