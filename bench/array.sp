SUMAC array alone: write and read back the far row of every column
.param vdd=1.8
* Code 3's write pulse at WWL, the shortest of the corners at each supply on the pulse bench
* (0.55 ns at ff, 1.19 ns at fs); the row driver widens the NAND's pulse by 0.07 to 0.09 ns.
* Sense after RWL at the shortest time to SAE of the corners at each supply on the access bench
* (0.31 ns at ff, 0.58 ns at fs).
.param pulse={vdd < 1.6 ? 1.12n : 0.46n}
.param sense={vdd < 1.6 ? 0.55n : 0.3n}
.csparam sense={sense}
.options klu

* Driver stages of the core, with their junctions
.subckt stage in out vdd vss wp=1 wn=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* Sense tile input: precharge pfet, StrongARM input nfet with its drain and source precharged
* high, 10 um of wire to the tile
.subckt tile_input rbl preb vdd vss
xpre rbl preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin vdd rbl vdd vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwire rbl vss 1.5f
.ends

vdd vdd 0 {vdd}

* Cycles of 20 ns from 1 ns: W, idle, R, three times; B has 1 in the odd columns, A in the even ones
* Write drivers, NAND output low while the data is 1 and WEN is high (0.5 to 10 ns of the cycle)
vnand_a nand_a 0 pwl(0 {vdd} 61.5n {vdd} 61.6n 0 71n 0 71.1n {vdd})
vnand_b nand_b 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0 11n 0 11.1n {vdd} 121.5n {vdd} 121.6n 0 131n 0 131.1n {vdd})

* Row 15: write NAND low for the pulse at 3 ns of each write cycle, read NAND low 0.8 to 3.3 ns
vwsel wsel_s 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 {3.1n+pulse} 0 {3.2n+pulse} {vdd}
+ 63n {vdd} 63.1n 0 {63.1n+pulse} 0 {63.2n+pulse} {vdd}
+ 123n {vdd} 123.1n 0 {123.1n+pulse} 0 {123.2n+pulse} {vdd})
rwsel wsel_s wsel 1k
xw1 wsel w1 vdd 0 stage wp=2 wn=1
xw2 w1 w2 vdd 0 stage wp=5 wn=2
xw3 w2 wwl15 vdd 0 stage wp=16 wn=6
xwb1 wsel wb1 vdd 0 stage wp=1.2 wn=0.6
xwb2 wb1 wwlb15 vdd 0 stage wp=6 wn=4
vrsel rsel_s 0 pwl(0 {vdd} 41.8n {vdd} 41.9n 0 44.3n 0 44.4n {vdd}
+ 101.8n {vdd} 101.9n 0 104.3n 0 104.4n {vdd} 161.8n {vdd} 161.9n 0 164.3n 0 164.4n {vdd})
rrsel rsel_s rsel 1k
xr1 rsel rwl15 vdd 0 stage wp=3 wn=1.5

* Idle rows held by their drivers' output resistance
.subckt idle_row wwl wwlb rwl vdd vss
rwwl wwl vss 300
rwwlb wwlb vdd 300
rrwl rwl vss 300
.ends
xidle0 wwl0 wwlb0 rwl0 vdd 0 idle_row
xidle1 wwl1 wwlb1 rwl1 vdd 0 idle_row
xidle2 wwl2 wwlb2 rwl2 vdd 0 idle_row
xidle3 wwl3 wwlb3 rwl3 vdd 0 idle_row
xidle4 wwl4 wwlb4 rwl4 vdd 0 idle_row
xidle5 wwl5 wwlb5 rwl5 vdd 0 idle_row
xidle6 wwl6 wwlb6 rwl6 vdd 0 idle_row
xidle7 wwl7 wwlb7 rwl7 vdd 0 idle_row
xidle8 wwl8 wwlb8 rwl8 vdd 0 idle_row
xidle9 wwl9 wwlb9 rwl9 vdd 0 idle_row
xidle10 wwl10 wwlb10 rwl10 vdd 0 idle_row
xidle11 wwl11 wwlb11 rwl11 vdd 0 idle_row
xidle12 wwl12 wwlb12 rwl12 vdd 0 idle_row
xidle13 wwl13 wwlb13 rwl13 vdd 0 idle_row
xidle14 wwl14 wwlb14 rwl14 vdd 0 idle_row

* Precharge off from 0.3 to 10 ns of each read cycle
vpreb preb_s 0 pwl(0 0 41.3n 0 41.4n {vdd} 51n {vdd} 51.1n 0
+ 101.3n 0 101.4n {vdd} 111n {vdd} 111.1n 0 161.3n 0 161.4n {vdd} 171n {vdd} 171.1n 0)
rpreb preb_s preb 500

* Column ends: write driver output stage with 10 um of wire, and the sense tile's input
.subckt column data wbl rbl preb vdd vss
rdata data nand 1k
xdrive nand wbl vdd vss stage wp=6 wn=3
cwire wbl vss 1.5f
xtile rbl preb vdd vss tile_input
.ends
xcol0 nand_a wbl0 rbl0 preb vdd 0 column
xcol1 nand_b wbl1 rbl1 preb vdd 0 column
xcol2 nand_a wbl2 rbl2 preb vdd 0 column
xcol3 nand_b wbl3 rbl3 preb vdd 0 column
xcol4 nand_a wbl4 rbl4 preb vdd 0 column
xcol5 nand_b wbl5 rbl5 preb vdd 0 column
xcol6 nand_a wbl6 rbl6 preb vdd 0 column
xcol7 nand_b wbl7 rbl7 preb vdd 0 column
xcol8 nand_a wbl8 rbl8 preb vdd 0 column
xcol9 nand_b wbl9 rbl9 preb vdd 0 column
xcol10 nand_a wbl10 rbl10 preb vdd 0 column
xcol11 nand_b wbl11 rbl11 preb vdd 0 column
xcol12 nand_a wbl12 rbl12 preb vdd 0 column
xcol13 nand_b wbl13 rbl13 preb vdd 0 column
xcol14 nand_a wbl14 rbl14 preb vdd 0 column
xcol15 nand_b wbl15 rbl15 preb vdd 0 column

xdut wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd 0 sumac_array

.control
save vdd wwl15 rwl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
tran 0.05n 166n 0 0.5n
let supply = v(vdd)[0]
let half = supply/2

* WWL pulse of the first write
meas tran wwl_open when v(wwl15)=$&half rise=1
meas tran wwl_close when v(wwl15)=$&half fall=1
let wwl_pulse_ns = (wwl_close - wwl_open)*1e9

* Read swings at the sense instant; reads 1 and 3 hold B, read 2 holds A
let drops = vector(48)
let stored = vector(48)
let read = 1
while read le 3
  meas tran rwl_rise when v(rwl15)=$&half rise=$&read
  let sense_at = rwl_rise + sense
  let column = 0
  foreach node rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
    meas tran before find v($node) at=$&rwl_rise
    meas tran after find v($node) at=$&sense_at
    let index = 16*(read - 1) + column
    let drops[index] = before - after
    let odd = column - 2*floor(column/2)
    if read eq 2
      let stored[index] = 1 - odd
    else
      let stored[index] = odd
    end
    let column = column + 1
  end
  let read = read + 1
end

* A read is good when RBL is 150 mV or more on its side of a reference that falls at half the
* column's slowest stored-1 rate, as the dummy bitline does
let bit_errors = 0
let read_margin_mv = 1e6
let column = 0
while column lt 16
  let one_drop = 1e6
  let read = 0
  while read lt 3
    let index = 16*read + column
    if stored[index] eq 1
      if drops[index] lt one_drop
        let one_drop = drops[index]
      end
    end
    let read = read + 1
  end
  let read = 0
  while read lt 3
    let index = 16*read + column
    if stored[index] eq 1
      let margin = drops[index] - one_drop/2
    else
      let margin = one_drop/2 - drops[index]
    end
    if margin lt 0.15
      let bit_errors = bit_errors + 1
    end
    if margin*1000 lt read_margin_mv
      let read_margin_mv = margin*1000
    end
    let read = read + 1
  end
  let column = column + 1
end

echo "bit_errors = $&bit_errors"
echo "read_margin_mv = $&read_margin_mv"
echo "wwl_pulse_ns = $&wwl_pulse_ns"
.endc
.end
