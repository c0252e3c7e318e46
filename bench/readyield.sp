SUMAC read yield: one far-row cell read through its sense tile, stored 1 and stored 0
.param vdd=1.8
.param rsource=200
.param stored=1
.options klu

Vdd vdd 0 {vdd}

* One read cycle from the core's timing block: CLK rises at 2 ns, WE low, CE high
Vclk clk_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rclk clk_src clk {rsource}
Vwe we_src 0 0
Rwe we_src we {rsource}
Vce ce_src 0 {vdd}
Rce ce_src ce {rsource}
Xtiming clk we ce clkl clklb preb ren drwl sae wen trbl vdd 0 sumac_timing

* Timing outputs loaded as in the core: estimated wires and the gates of the other blocks.
* CLKL and CLKLB drive 26 input latches, REN 16 row drivers, and DRWL, SAE and PREB
* 17 sense tiles, of which this one is drawn.
Ctrbl trbl 0 8.028f
Cclkl clkl 0 9f
Xclkl_p vdd clkl vdd vdd sky130_fd_pr__pfet_01v8 w=10.92 l=0.15 ad=3.17 as=3.17 pd=22.42 ps=22.42
Xclkl_n 0 clkl 0 0 sky130_fd_pr__nfet_01v8 w=10.92 l=0.15 ad=3.17 as=3.17 pd=22.42 ps=22.42
Cclklb clklb 0 9f
Xclklb_p vdd clklb vdd vdd sky130_fd_pr__pfet_01v8 w=10.92 l=0.15 ad=3.17 as=3.17 pd=22.42 ps=22.42
Xclklb_n 0 clklb 0 0 sky130_fd_pr__nfet_01v8 w=10.92 l=0.15 ad=3.17 as=3.17 pd=22.42 ps=22.42
Cren ren 0 6.528f
Xren_p vdd ren vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
Xren_n 0 ren 0 0 sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 ad=6.53 as=6.53 pd=45.58 ps=45.58
Cwen wen 0 11.148f
Cdrwl drwl 0 11.148f
Xdrwl_n 0 drwl 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.35 ad=1.95 as=1.95 pd=14.02 ps=14.02
Csae sae 0 11.148f
Xsae_n 0 sae 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsae_p vdd sae vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46
Cpreb preb 0 11.148f
Xpreb_p vdd preb vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46

* Row 15's driver, selected, so RWL rises with REN as DRWL does. RWL carries the read gates of
* the other 16 cells of the row and the drawn array's wordline (34.7 fF extracted).
Vsel sel_src 0 {vdd}
Rpl sel_src pl {rsource}
Rph sel_src ph {rsource}
Vpulse pulse_src 0 0
Rpulse pulse_src wpulse {rsource}
Xrow pl ph ren wpulse rwl15 wwl15 wwlb15 vdd 0 sumac_rowdriver
Crwl rwl15 0 34.7f
Xrwl_n 0 rwl15 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.35 ad=1.95 as=1.95 pd=14.02 ps=14.02
Cwwl wwl15 0 33.3f
Cwwlb wwlb15 0 29.0f

* Read bitline: 16 b0 cells, the drawn array's RBL wire (9.83 fF extracted) and 10 um to the tile.
* The write bitline is held at 0 V by its driver, and the idle rows by their drivers.
Rwbl wbl 0 300
Crbl rbl 0 9.83f
Crbl_route rbl 0 1.5f
.subckt idle_row wwl wwlb rwl vdd vss
Rwwl wwl vss 300
Rwwlb wwlb vdd 300
Rrwl rwl vss 300
.ends
Xc0 wbl rbl wwl0 wwlb0 rwl0 vdd 0 sumac_cell_b0
Xc1 wbl rbl wwl1 wwlb1 rwl1 vdd 0 sumac_cell_b0
Xc2 wbl rbl wwl2 wwlb2 rwl2 vdd 0 sumac_cell_b0
Xc3 wbl rbl wwl3 wwlb3 rwl3 vdd 0 sumac_cell_b0
Xc4 wbl rbl wwl4 wwlb4 rwl4 vdd 0 sumac_cell_b0
Xc5 wbl rbl wwl5 wwlb5 rwl5 vdd 0 sumac_cell_b0
Xc6 wbl rbl wwl6 wwlb6 rwl6 vdd 0 sumac_cell_b0
Xc7 wbl rbl wwl7 wwlb7 rwl7 vdd 0 sumac_cell_b0
Xc8 wbl rbl wwl8 wwlb8 rwl8 vdd 0 sumac_cell_b0
Xc9 wbl rbl wwl9 wwlb9 rwl9 vdd 0 sumac_cell_b0
Xc10 wbl rbl wwl10 wwlb10 rwl10 vdd 0 sumac_cell_b0
Xc11 wbl rbl wwl11 wwlb11 rwl11 vdd 0 sumac_cell_b0
Xc12 wbl rbl wwl12 wwlb12 rwl12 vdd 0 sumac_cell_b0
Xc13 wbl rbl wwl13 wwlb13 rwl13 vdd 0 sumac_cell_b0
Xc14 wbl rbl wwl14 wwlb14 rwl14 vdd 0 sumac_cell_b0
Xc15 wbl rbl wwl15 wwlb15 rwl15 vdd 0 sumac_cell_b0
Xidle0 wwl0 wwlb0 rwl0 vdd 0 idle_row
Xidle1 wwl1 wwlb1 rwl1 vdd 0 idle_row
Xidle2 wwl2 wwlb2 rwl2 vdd 0 idle_row
Xidle3 wwl3 wwlb3 rwl3 vdd 0 idle_row
Xidle4 wwl4 wwlb4 rwl4 vdd 0 idle_row
Xidle5 wwl5 wwlb5 rwl5 vdd 0 idle_row
Xidle6 wwl6 wwlb6 rwl6 vdd 0 idle_row
Xidle7 wwl7 wwlb7 rwl7 vdd 0 idle_row
Xidle8 wwl8 wwlb8 rwl8 vdd 0 idle_row
Xidle9 wwl9 wwlb9 rwl9 vdd 0 idle_row
Xidle10 wwl10 wwlb10 rwl10 vdd 0 idle_row
Xidle11 wwl11 wwlb11 rwl11 vdd 0 idle_row
Xidle12 wwl12 wwlb12 rwl12 vdd 0 idle_row
Xidle13 wwl13 wwlb13 rwl13 vdd 0 idle_row
Xidle14 wwl14 wwlb14 rwl14 vdd 0 idle_row

* DRBL keeps the core's 10 um to the tile, as RBL does; the rest of its load is drawn in the tile
Cdrbl_route drbl 0 1.5f

* Device under test, driving the pad-side buffer and wire
Xsense rbl drbl drwl preb sae dout vdd 0 sumac_sense
Cdout dout 0 20f

* The far cell holds the value read and the other 15 the opposite, which leaks against the read.
* The SR latch starts from the opposite of the value read, so DOUT must change.
.ic v(xc15.q)={stored*vdd} v(xc15.qb)={(1-stored)*vdd}
+ v(xc0.q)={(1-stored)*vdd} v(xc0.qb)={stored*vdd} v(xc1.q)={(1-stored)*vdd} v(xc1.qb)={stored*vdd}
+ v(xc2.q)={(1-stored)*vdd} v(xc2.qb)={stored*vdd} v(xc3.q)={(1-stored)*vdd} v(xc3.qb)={stored*vdd}
+ v(xc4.q)={(1-stored)*vdd} v(xc4.qb)={stored*vdd} v(xc5.q)={(1-stored)*vdd} v(xc5.qb)={stored*vdd}
+ v(xc6.q)={(1-stored)*vdd} v(xc6.qb)={stored*vdd} v(xc7.q)={(1-stored)*vdd} v(xc7.qb)={stored*vdd}
+ v(xc8.q)={(1-stored)*vdd} v(xc8.qb)={stored*vdd} v(xc9.q)={(1-stored)*vdd} v(xc9.qb)={stored*vdd}
+ v(xc10.q)={(1-stored)*vdd} v(xc10.qb)={stored*vdd} v(xc11.q)={(1-stored)*vdd} v(xc11.qb)={stored*vdd}
+ v(xc12.q)={(1-stored)*vdd} v(xc12.qb)={stored*vdd} v(xc13.q)={(1-stored)*vdd} v(xc13.qb)={stored*vdd}
+ v(xc14.q)={(1-stored)*vdd} v(xc14.qb)={stored*vdd}
+ v(xsense.q)={(1-stored)*vdd} v(xsense.qb)={stored*vdd}

.control
save v(vdd) v(clk) v(sae) v(rbl) v(drbl) v(dout)

* Both reads keep this sample's mismatch. A read is wrong unless DOUT starts on the other side,
* ends on the stored value, and RBL sits on the correct side of DRBL at sense enable. A read whose
* clock edge or sense enable was not measured counts as wrong, since a failed measure keeps its
* old value and is preset to -1 here.

* Stored 1: RBL must end below DRBL and DOUT rise
alterparam stored = 1
reset
tran 10p 12n
let supply = v(vdd)[0]
let half = supply/2
let t_edge_one = -1
let t_sae_one = -1
meas tran t_edge_one when v(clk)=$&half rise=1
meas tran t_sae_one when v(sae)=$&half rise=1 from=t_edge_one
let wrong = 1
let margin = 0
if (t_edge_one gt 0) & (t_sae_one gt t_edge_one)
  meas tran rbl_one find v(rbl) at=t_sae_one
  meas tran drbl_one find v(drbl) at=t_sae_one
  meas tran dout_start_one find v(dout) at=1.9n
  meas tran dout_end_one find v(dout) at=11.9n
  let margin = (drbl_one - rbl_one)*1000
  let wrong = (dout_start_one gt 0.2*supply) | (dout_end_one lt 0.8*supply) | (margin le 0)
  set measured_one = 1
else
  echo "error: sense enable did not rise in the stored-1 read"
  set measured_one = 0
end
set margin_one = "$&margin"
set wrong_one = "$&wrong"

* Stored 0: RBL must stay above DRBL and DOUT fall
alterparam stored = 0
reset
tran 10p 12n
let supply = v(vdd)[0]
let half = supply/2
let t_edge_zero = -1
let t_sae_zero = -1
meas tran t_edge_zero when v(clk)=$&half rise=1
meas tran t_sae_zero when v(sae)=$&half rise=1 from=t_edge_zero
let wrong = 1
let margin_zero_mv = 0
if (t_edge_zero gt 0) & (t_sae_zero gt t_edge_zero)
  meas tran rbl_zero find v(rbl) at=t_sae_zero
  meas tran drbl_zero find v(drbl) at=t_sae_zero
  meas tran dout_start_zero find v(dout) at=1.9n
  meas tran dout_end_zero find v(dout) at=11.9n
  let margin_zero_mv = (rbl_zero - drbl_zero)*1000
  let wrong = (dout_start_zero lt 0.8*supply) | (dout_end_zero gt 0.2*supply) | (margin_zero_mv le 0)
  let measured_zero = 1
else
  echo "error: sense enable did not rise in the stored-0 read"
  let measured_zero = 0
end

* Errors always; margins only from reads that were measured
let read_errors = wrong + $wrong_one
echo "read_errors = $&read_errors"
let margin_one_mv = $margin_one
if $measured_one
  echo "margin_one_mv = $&margin_one_mv"
end
if measured_zero
  echo "margin_zero_mv = $&margin_zero_mv"
end
if $measured_one & measured_zero
  let read_margin_mv = margin_one_mv
  if margin_zero_mv lt read_margin_mv
    let read_margin_mv = margin_zero_mv
  end
  echo "read_margin_mv = $&read_margin_mv"
end
.endc
.end
