* Typed out by scripts/netlist_core.py; edit the script, not this file.

.subckt sumac_core_wires pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3 ren wpulse drwl sae preb wen clkl clklb wbl0 rbl0 wbl1 rbl1 wbl2 rbl2 wbl3 rbl3 wbl4 rbl4 wbl5 rbl5 wbl6 rbl6 wbl7 rbl7 wbl8 rbl8 wbl9 rbl9 wbl10 rbl10 wbl11 rbl11 wbl12 rbl12 wbl13 rbl13 wbl14 rbl14 wbl15 rbl15 wbl16 rbl16 drbl0 drbl1 drbl2 drbl3 drbl4 drbl5 drbl6 drbl7 drbl8 drbl9 drbl10 drbl11 drbl12 drbl13 drbl14 drbl15 drbl16 trbl VSS
Cpl0 pl0 VSS 6.600f
Cpl1 pl1 VSS 6.600f
Cpl2 pl2 VSS 6.600f
Cpl3 pl3 VSS 6.600f
Cph0 ph0 VSS 6.600f
Cph1 ph1 VSS 6.600f
Cph2 ph2 VSS 6.600f
Cph3 ph3 VSS 6.600f
Cren ren VSS 6.600f
Cwpulse wpulse VSS 6.600f
Cdrwl drwl VSS 21.368f
Csae sae VSS 21.368f
Cpreb preb VSS 21.368f
Cwen wen VSS 21.368f
Cclkl clkl VSS 9.000f
Cclklb clklb VSS 9.000f
Cwbl0 wbl0 VSS 1.500f
Crbl0 rbl0 VSS 1.500f
Cwbl1 wbl1 VSS 1.500f
Crbl1 rbl1 VSS 1.500f
Cwbl2 wbl2 VSS 1.500f
Crbl2 rbl2 VSS 1.500f
Cwbl3 wbl3 VSS 1.500f
Crbl3 rbl3 VSS 1.500f
Cwbl4 wbl4 VSS 1.500f
Crbl4 rbl4 VSS 1.500f
Cwbl5 wbl5 VSS 1.500f
Crbl5 rbl5 VSS 1.500f
Cwbl6 wbl6 VSS 1.500f
Crbl6 rbl6 VSS 1.500f
Cwbl7 wbl7 VSS 1.500f
Crbl7 rbl7 VSS 1.500f
Cwbl8 wbl8 VSS 1.500f
Crbl8 rbl8 VSS 1.500f
Cwbl9 wbl9 VSS 1.500f
Crbl9 rbl9 VSS 1.500f
Cwbl10 wbl10 VSS 1.500f
Crbl10 rbl10 VSS 1.500f
Cwbl11 wbl11 VSS 1.500f
Crbl11 rbl11 VSS 1.500f
Cwbl12 wbl12 VSS 1.500f
Crbl12 rbl12 VSS 1.500f
Cwbl13 wbl13 VSS 1.500f
Crbl13 rbl13 VSS 1.500f
Cwbl14 wbl14 VSS 1.500f
Crbl14 rbl14 VSS 1.500f
Cwbl15 wbl15 VSS 1.500f
Crbl15 rbl15 VSS 1.500f
Cwbl16 wbl16 VSS 1.500f
Crbl16 rbl16 VSS 1.500f
Cdrbl0 drbl0 VSS 1.500f
Cdrbl1 drbl1 VSS 1.500f
Cdrbl2 drbl2 VSS 1.500f
Cdrbl3 drbl3 VSS 1.500f
Cdrbl4 drbl4 VSS 1.500f
Cdrbl5 drbl5 VSS 1.500f
Cdrbl6 drbl6 VSS 1.500f
Cdrbl7 drbl7 VSS 1.500f
Cdrbl8 drbl8 VSS 1.500f
Cdrbl9 drbl9 VSS 1.500f
Cdrbl10 drbl10 VSS 1.500f
Cdrbl11 drbl11 VSS 1.500f
Cdrbl12 drbl12 VSS 1.500f
Cdrbl13 drbl13 VSS 1.500f
Cdrbl14 drbl14 VSS 1.500f
Cdrbl15 drbl15 VSS 1.500f
Cdrbl16 drbl16 VSS 1.500f
Ctrbl trbl VSS 11.300f
.ends sumac_core_wires
