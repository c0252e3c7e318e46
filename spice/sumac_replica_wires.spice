* Typed out by scripts/netlist_core.py; edit the script, not this file.

.subckt sumac_replica_wires WBL RBL WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VSS
CWBL WBL VSS 6.528f
CRBL RBL VSS 6.528f
CWWL0 WWL0 VSS 0.552f
CWWL1 WWL1 VSS 0.552f
CWWL2 WWL2 VSS 0.552f
CWWL3 WWL3 VSS 0.552f
CWWL4 WWL4 VSS 0.552f
CWWL5 WWL5 VSS 0.552f
CWWL6 WWL6 VSS 0.552f
CWWL7 WWL7 VSS 0.552f
CWWL8 WWL8 VSS 0.552f
CWWL9 WWL9 VSS 0.552f
CWWL10 WWL10 VSS 0.552f
CWWL11 WWL11 VSS 0.552f
CWWL12 WWL12 VSS 0.552f
CWWL13 WWL13 VSS 0.552f
CWWL14 WWL14 VSS 0.552f
CWWL15 WWL15 VSS 0.552f
CWWLB0 WWLB0 VSS 0.552f
CWWLB1 WWLB1 VSS 0.552f
CWWLB2 WWLB2 VSS 0.552f
CWWLB3 WWLB3 VSS 0.552f
CWWLB4 WWLB4 VSS 0.552f
CWWLB5 WWLB5 VSS 0.552f
CWWLB6 WWLB6 VSS 0.552f
CWWLB7 WWLB7 VSS 0.552f
CWWLB8 WWLB8 VSS 0.552f
CWWLB9 WWLB9 VSS 0.552f
CWWLB10 WWLB10 VSS 0.552f
CWWLB11 WWLB11 VSS 0.552f
CWWLB12 WWLB12 VSS 0.552f
CWWLB13 WWLB13 VSS 0.552f
CWWLB14 WWLB14 VSS 0.552f
CWWLB15 WWLB15 VSS 0.552f
CRWL0 RWL0 VSS 0.552f
CRWL1 RWL1 VSS 0.552f
CRWL2 RWL2 VSS 0.552f
CRWL3 RWL3 VSS 0.552f
CRWL4 RWL4 VSS 0.552f
CRWL5 RWL5 VSS 0.552f
CRWL6 RWL6 VSS 0.552f
CRWL7 RWL7 VSS 0.552f
CRWL8 RWL8 VSS 0.552f
CRWL9 RWL9 VSS 0.552f
CRWL10 RWL10 VSS 0.552f
CRWL11 RWL11 VSS 0.552f
CRWL12 RWL12 VSS 0.552f
CRWL13 RWL13 VSS 0.552f
CRWL14 RWL14 VSS 0.552f
CRWL15 RWL15 VSS 0.552f
.ends sumac_replica_wires
