* Typed out by scripts/netlist_core.py; edit the script, not this file.

.include sumac_array.spice
.include sumac_replica.spice
.include sumac_core_wires.spice
.subckt sumac_core CLK A0 A1 A2 A3 WE CE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 C0 C1 C2 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 VDD VSS
* input latches
Xlatch_a0 A0 clkl clklb a0_l VDD VSS sumac_latch
Xlatch_a1 A1 clkl clklb a1_l VDD VSS sumac_latch
Xlatch_a2 A2 clkl clklb a2_l VDD VSS sumac_latch
Xlatch_a3 A3 clkl clklb a3_l VDD VSS sumac_latch
Xlatch_we WE clkl clklb we_l VDD VSS sumac_latch
Xlatch_ce CE clkl clklb ce_l VDD VSS sumac_latch
Xlatch_d0 D0 clkl clklb d0_l VDD VSS sumac_latch
Xlatch_d1 D1 clkl clklb d1_l VDD VSS sumac_latch
Xlatch_d2 D2 clkl clklb d2_l VDD VSS sumac_latch
Xlatch_d3 D3 clkl clklb d3_l VDD VSS sumac_latch
Xlatch_d4 D4 clkl clklb d4_l VDD VSS sumac_latch
Xlatch_d5 D5 clkl clklb d5_l VDD VSS sumac_latch
Xlatch_d6 D6 clkl clklb d6_l VDD VSS sumac_latch
Xlatch_d7 D7 clkl clklb d7_l VDD VSS sumac_latch
Xlatch_d8 D8 clkl clklb d8_l VDD VSS sumac_latch
Xlatch_d9 D9 clkl clklb d9_l VDD VSS sumac_latch
Xlatch_d10 D10 clkl clklb d10_l VDD VSS sumac_latch
Xlatch_d11 D11 clkl clklb d11_l VDD VSS sumac_latch
Xlatch_d12 D12 clkl clklb d12_l VDD VSS sumac_latch
Xlatch_d13 D13 clkl clklb d13_l VDD VSS sumac_latch
Xlatch_d14 D14 clkl clklb d14_l VDD VSS sumac_latch
Xlatch_d15 D15 clkl clklb d15_l VDD VSS sumac_latch
Xlatch_d16 D16 clkl clklb d16_l VDD VSS sumac_latch
Xlatch_c0 C0 clkl clklb c0_l VDD VSS sumac_latch
Xlatch_c1 C1 clkl clklb c1_l VDD VSS sumac_latch
Xlatch_c2 C2 clkl clklb c2_l VDD VSS sumac_latch

* clocks, precharge, read and write enables
Xtiming CLK we_l ce_l clkl clklb preb ren drwl sae wen trbl VDD VSS sumac_timing

* predecoders
Xpredecode_low a0_l a1_l pl0 pl1 pl2 pl3 VDD VSS sumac_predecode
Xpredecode_high a2_l a3_l ph0 ph1 ph2 ph3 VDD VSS sumac_predecode

* row drivers
Xrow0 pl0 ph0 ren wpulse rwl0 wwl0 wwlb0 VDD VSS sumac_rowdriver
Xrow1 pl1 ph0 ren wpulse rwl1 wwl1 wwlb1 VDD VSS sumac_rowdriver
Xrow2 pl2 ph0 ren wpulse rwl2 wwl2 wwlb2 VDD VSS sumac_rowdriver
Xrow3 pl3 ph0 ren wpulse rwl3 wwl3 wwlb3 VDD VSS sumac_rowdriver
Xrow4 pl0 ph1 ren wpulse rwl4 wwl4 wwlb4 VDD VSS sumac_rowdriver
Xrow5 pl1 ph1 ren wpulse rwl5 wwl5 wwlb5 VDD VSS sumac_rowdriver
Xrow6 pl2 ph1 ren wpulse rwl6 wwl6 wwlb6 VDD VSS sumac_rowdriver
Xrow7 pl3 ph1 ren wpulse rwl7 wwl7 wwlb7 VDD VSS sumac_rowdriver
Xrow8 pl0 ph2 ren wpulse rwl8 wwl8 wwlb8 VDD VSS sumac_rowdriver
Xrow9 pl1 ph2 ren wpulse rwl9 wwl9 wwlb9 VDD VSS sumac_rowdriver
Xrow10 pl2 ph2 ren wpulse rwl10 wwl10 wwlb10 VDD VSS sumac_rowdriver
Xrow11 pl3 ph2 ren wpulse rwl11 wwl11 wwlb11 VDD VSS sumac_rowdriver
Xrow12 pl0 ph3 ren wpulse rwl12 wwl12 wwlb12 VDD VSS sumac_rowdriver
Xrow13 pl1 ph3 ren wpulse rwl13 wwl13 wwlb13 VDD VSS sumac_rowdriver
Xrow14 pl2 ph3 ren wpulse rwl14 wwl14 wwlb14 VDD VSS sumac_rowdriver
Xrow15 pl3 ph3 ren wpulse rwl15 wwl15 wwlb15 VDD VSS sumac_rowdriver

* write pulse
Xpulse wen c0_l c1_l c2_l wpulse VDD VSS sumac_pulse

* write drivers
Xwrite0 d0_l wen wbl0 VDD VSS sumac_writedriver
Xwrite1 d1_l wen wbl1 VDD VSS sumac_writedriver
Xwrite2 d2_l wen wbl2 VDD VSS sumac_writedriver
Xwrite3 d3_l wen wbl3 VDD VSS sumac_writedriver
Xwrite4 d4_l wen wbl4 VDD VSS sumac_writedriver
Xwrite5 d5_l wen wbl5 VDD VSS sumac_writedriver
Xwrite6 d6_l wen wbl6 VDD VSS sumac_writedriver
Xwrite7 d7_l wen wbl7 VDD VSS sumac_writedriver
Xwrite8 d8_l wen wbl8 VDD VSS sumac_writedriver
Xwrite9 d9_l wen wbl9 VDD VSS sumac_writedriver
Xwrite10 d10_l wen wbl10 VDD VSS sumac_writedriver
Xwrite11 d11_l wen wbl11 VDD VSS sumac_writedriver
Xwrite12 d12_l wen wbl12 VDD VSS sumac_writedriver
Xwrite13 d13_l wen wbl13 VDD VSS sumac_writedriver
Xwrite14 d14_l wen wbl14 VDD VSS sumac_writedriver
Xwrite15 d15_l wen wbl15 VDD VSS sumac_writedriver
Xwrite16 d16_l wen wbl16 VDD VSS sumac_writedriver

* array and replica column at the far end of the rows
Xarray wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 VDD VSS sumac_array
Xreplica wbl16 rbl16 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlb0 wwlb1 wwlb2 wwlb3 wwlb4 wwlb5 wwlb6 wwlb7 wwlb8 wwlb9 wwlb10 wwlb11 wwlb12 wwlb13 wwlb14 wwlb15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 VDD VSS sumac_replica

* sense tiles
Xsense0 rbl0 drbl0 drwl preb sae Q0 VDD VSS sumac_sense
Xsense1 rbl1 drbl1 drwl preb sae Q1 VDD VSS sumac_sense
Xsense2 rbl2 drbl2 drwl preb sae Q2 VDD VSS sumac_sense
Xsense3 rbl3 drbl3 drwl preb sae Q3 VDD VSS sumac_sense
Xsense4 rbl4 drbl4 drwl preb sae Q4 VDD VSS sumac_sense
Xsense5 rbl5 drbl5 drwl preb sae Q5 VDD VSS sumac_sense
Xsense6 rbl6 drbl6 drwl preb sae Q6 VDD VSS sumac_sense
Xsense7 rbl7 drbl7 drwl preb sae Q7 VDD VSS sumac_sense
Xsense8 rbl8 drbl8 drwl preb sae Q8 VDD VSS sumac_sense
Xsense9 rbl9 drbl9 drwl preb sae Q9 VDD VSS sumac_sense
Xsense10 rbl10 drbl10 drwl preb sae Q10 VDD VSS sumac_sense
Xsense11 rbl11 drbl11 drwl preb sae Q11 VDD VSS sumac_sense
Xsense12 rbl12 drbl12 drwl preb sae Q12 VDD VSS sumac_sense
Xsense13 rbl13 drbl13 drwl preb sae Q13 VDD VSS sumac_sense
Xsense14 rbl14 drbl14 drwl preb sae Q14 VDD VSS sumac_sense
Xsense15 rbl15 drbl15 drwl preb sae Q15 VDD VSS sumac_sense
Xsense16 rbl16 drbl16 drwl preb sae Q16 VDD VSS sumac_sense

* wire loads between the blocks
Xwires pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3 ren wpulse drwl sae preb wen clkl clklb wbl0 rbl0 wbl1 rbl1 wbl2 rbl2 wbl3 rbl3 wbl4 rbl4 wbl5 rbl5 wbl6 rbl6 wbl7 rbl7 wbl8 rbl8 wbl9 rbl9 wbl10 rbl10 wbl11 rbl11 wbl12 rbl12 wbl13 rbl13 wbl14 rbl14 wbl15 rbl15 wbl16 rbl16 drbl0 drbl1 drbl2 drbl3 drbl4 drbl5 drbl6 drbl7 drbl8 drbl9 drbl10 drbl11 drbl12 drbl13 drbl14 drbl15 drbl16 trbl VSS sumac_core_wires
.ends sumac_core
