* Write chain shared by the pulse and drift testbenches
* Wire loads of the drawn array and replica column as extracted (WWL 33.3 fF, WWLB 29.0 fF,
* RWL 34.7 fF over the array and about 2 fF more over the replica; WBL 13.6 fF in a b0 column and
* 19.4 fF in a b7 column), with 10 um from the drivers and the WPULSE bus along 16 rows
.subckt pulse_bench_wires WPULSE WWL WWLB RWL WBLR WBL7 WBLP
cwp WPULSE 0 6.6f
cwwl WWL 0 35.5f
cwwlb WWLB 0 31.0f
crwl RWL 0 36.9f
cblr WBLR 0 15.1f
cbl7 WBL7 0 20.9f
cblp WBLP 0 20.9f
.ends

vdd vdd 0 {vdd}

* The controller's sequence for one code, cycles of 20 ns: W0, idle, R, W1, idle, R, W0, idle, R.
* WEN rises 0.3 ns after CLK in each write cycle and REN for 1.5 ns in each read cycle.
vwen wen_s 0 pwl(0 0 0.3n 0 0.4n {vdd} 10.3n {vdd} 10.4n 0 60.3n 0 60.4n {vdd} 70.3n {vdd} 70.4n 0
+ 120.3n 0 120.4n {vdd} 130.3n {vdd} 130.4n 0)
rwen wen_s wen 200
vren ren_s 0 pwl(0 0 40.3n 0 40.4n {vdd} 41.8n {vdd} 41.9n 0 100.3n 0 100.4n {vdd} 101.8n {vdd} 101.9n 0
+ 160.3n 0 160.4n {vdd} 161.8n {vdd} 161.9n 0)
rren ren_s ren 200
vd d_s 0 pwl(0 0 50n 0 50.1n {vdd} 110n {vdd} 110.1n 0)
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
vlong src_long 0 pulse(0 {vdd} 1n 100p 100p 1.5n 49n)
vtest src_test src_long pwl(0 0 6.5n 0 6.6n {vdd} 6.9n {vdd} 7n 0 55.5n 0 55.6n {vdd} 55.9n {vdd} 56n 0)
rsrc src_test wpulse 1g

xrow sel sel ren wpulse rwl wwl wwlb vdd 0 sumac_rowdriver
xidle1 low sel ren wpulse i1r i1w i1b vdd 0 sumac_rowdriver
xidle2 low sel ren wpulse i2r i2w i2b vdd 0 sumac_rowdriver
xidle3 low sel ren wpulse i3r i3w i3b vdd 0 sumac_rowdriver
xidle4 low sel ren wpulse i4r i4w i4b vdd 0 sumac_rowdriver
xidle5 low sel ren wpulse i5r i5w i5b vdd 0 sumac_rowdriver
xidle6 low sel ren wpulse i6r i6w i6b vdd 0 sumac_rowdriver
xidle7 low sel ren wpulse i7r i7w i7b vdd 0 sumac_rowdriver
xidle8 low sel ren wpulse i8r i8w i8b vdd 0 sumac_rowdriver
xidle9 low sel ren wpulse i9r i9w i9b vdd 0 sumac_rowdriver
xidle10 low sel ren wpulse i10r i10w i10b vdd 0 sumac_rowdriver
xidle11 low sel ren wpulse i11r i11w i11b vdd 0 sumac_rowdriver
xidle12 low sel ren wpulse i12r i12w i12b vdd 0 sumac_rowdriver
xidle13 low sel ren wpulse i13r i13w i13b vdd 0 sumac_rowdriver
xidle14 low sel ren wpulse i14r i14w i14b vdd 0 sumac_rowdriver
xidle15 low sel ren wpulse i15r i15w i15b vdd 0 sumac_rowdriver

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
