* Typed out by scripts/netlist_core.py; edit the script, not this file.

.subckt sumac_array_wires WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSS
* bitlines over 16 rows
CWBL0 WBL0 VSS 6.528f
CWBL1 WBL1 VSS 6.528f
CWBL2 WBL2 VSS 6.528f
CWBL3 WBL3 VSS 6.528f
CWBL4 WBL4 VSS 6.528f
CWBL5 WBL5 VSS 6.528f
CWBL6 WBL6 VSS 6.528f
CWBL7 WBL7 VSS 6.528f
CWBL8 WBL8 VSS 6.528f
CWBL9 WBL9 VSS 6.528f
CWBL10 WBL10 VSS 6.528f
CWBL11 WBL11 VSS 6.528f
CWBL12 WBL12 VSS 6.528f
CWBL13 WBL13 VSS 6.528f
CWBL14 WBL14 VSS 6.528f
CWBL15 WBL15 VSS 6.528f
CRBL0 RBL0 VSS 6.528f
CRBL1 RBL1 VSS 6.528f
CRBL2 RBL2 VSS 6.528f
CRBL3 RBL3 VSS 6.528f
CRBL4 RBL4 VSS 6.528f
CRBL5 RBL5 VSS 6.528f
CRBL6 RBL6 VSS 6.528f
CRBL7 RBL7 VSS 6.528f
CRBL8 RBL8 VSS 6.528f
CRBL9 RBL9 VSS 6.528f
CRBL10 RBL10 VSS 6.528f
CRBL11 RBL11 VSS 6.528f
CRBL12 RBL12 VSS 6.528f
CRBL13 RBL13 VSS 6.528f
CRBL14 RBL14 VSS 6.528f
CRBL15 RBL15 VSS 6.528f

* wordlines across both pixels
CWWL0 WWL0 VSS 10.596f
CWWL1 WWL1 VSS 10.596f
CWWL2 WWL2 VSS 10.596f
CWWL3 WWL3 VSS 10.596f
CWWL4 WWL4 VSS 10.596f
CWWL5 WWL5 VSS 10.596f
CWWL6 WWL6 VSS 10.596f
CWWL7 WWL7 VSS 10.596f
CWWL8 WWL8 VSS 10.596f
CWWL9 WWL9 VSS 10.596f
CWWL10 WWL10 VSS 10.596f
CWWL11 WWL11 VSS 10.596f
CWWL12 WWL12 VSS 10.596f
CWWL13 WWL13 VSS 10.596f
CWWL14 WWL14 VSS 10.596f
CWWL15 WWL15 VSS 10.596f
CWWLB0 WWLB0 VSS 10.596f
CWWLB1 WWLB1 VSS 10.596f
CWWLB2 WWLB2 VSS 10.596f
CWWLB3 WWLB3 VSS 10.596f
CWWLB4 WWLB4 VSS 10.596f
CWWLB5 WWLB5 VSS 10.596f
CWWLB6 WWLB6 VSS 10.596f
CWWLB7 WWLB7 VSS 10.596f
CWWLB8 WWLB8 VSS 10.596f
CWWLB9 WWLB9 VSS 10.596f
CWWLB10 WWLB10 VSS 10.596f
CWWLB11 WWLB11 VSS 10.596f
CWWLB12 WWLB12 VSS 10.596f
CWWLB13 WWLB13 VSS 10.596f
CWWLB14 WWLB14 VSS 10.596f
CWWLB15 WWLB15 VSS 10.596f
CRWL0 RWL0 VSS 10.596f
CRWL1 RWL1 VSS 10.596f
CRWL2 RWL2 VSS 10.596f
CRWL3 RWL3 VSS 10.596f
CRWL4 RWL4 VSS 10.596f
CRWL5 RWL5 VSS 10.596f
CRWL6 RWL6 VSS 10.596f
CRWL7 RWL7 VSS 10.596f
CRWL8 RWL8 VSS 10.596f
CRWL9 RWL9 VSS 10.596f
CRWL10 RWL10 VSS 10.596f
CRWL11 RWL11 VSS 10.596f
CRWL12 RWL12 VSS 10.596f
CRWL13 RWL13 VSS 10.596f
CRWL14 RWL14 VSS 10.596f
CRWL15 RWL15 VSS 10.596f
.ends sumac_array_wires
