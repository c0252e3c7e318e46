* Typed out by scripts/netlist_core.py; edit the script, not this file.

.subckt sumac_replica WBL RBL WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS
* minimum-width cells, one a row
Xcell_r0 WBL RBL WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b0
Xcell_r1 WBL RBL WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b0
Xcell_r2 WBL RBL WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b0
Xcell_r3 WBL RBL WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b0
Xcell_r4 WBL RBL WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b0
Xcell_r5 WBL RBL WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b0
Xcell_r6 WBL RBL WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b0
Xcell_r7 WBL RBL WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b0
Xcell_r8 WBL RBL WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b0
Xcell_r9 WBL RBL WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b0
Xcell_r10 WBL RBL WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b0
Xcell_r11 WBL RBL WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b0
Xcell_r12 WBL RBL WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b0
Xcell_r13 WBL RBL WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b0
Xcell_r14 WBL RBL WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b0
Xcell_r15 WBL RBL WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b0
.ends sumac_replica
