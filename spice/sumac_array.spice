* Typed out by scripts/netlist_core.py; edit the script, not this file.

.subckt sumac_array WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VSS
* cells
Xcell_r0_c0 WBL0 RBL0 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b0
Xcell_r0_c1 WBL1 RBL1 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b1
Xcell_r0_c2 WBL2 RBL2 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b2
Xcell_r0_c3 WBL3 RBL3 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b3
Xcell_r0_c4 WBL4 RBL4 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b4
Xcell_r0_c5 WBL5 RBL5 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b5
Xcell_r0_c6 WBL6 RBL6 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b6
Xcell_r0_c7 WBL7 RBL7 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b7
Xcell_r0_c8 WBL8 RBL8 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b0
Xcell_r0_c9 WBL9 RBL9 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b1
Xcell_r0_c10 WBL10 RBL10 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b2
Xcell_r0_c11 WBL11 RBL11 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b3
Xcell_r0_c12 WBL12 RBL12 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b4
Xcell_r0_c13 WBL13 RBL13 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b5
Xcell_r0_c14 WBL14 RBL14 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b6
Xcell_r0_c15 WBL15 RBL15 WWL0 WWLB0 RWL0 VDD VSS sumac_cell_b7
Xcell_r1_c0 WBL0 RBL0 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b0
Xcell_r1_c1 WBL1 RBL1 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b1
Xcell_r1_c2 WBL2 RBL2 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b2
Xcell_r1_c3 WBL3 RBL3 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b3
Xcell_r1_c4 WBL4 RBL4 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b4
Xcell_r1_c5 WBL5 RBL5 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b5
Xcell_r1_c6 WBL6 RBL6 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b6
Xcell_r1_c7 WBL7 RBL7 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b7
Xcell_r1_c8 WBL8 RBL8 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b0
Xcell_r1_c9 WBL9 RBL9 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b1
Xcell_r1_c10 WBL10 RBL10 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b2
Xcell_r1_c11 WBL11 RBL11 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b3
Xcell_r1_c12 WBL12 RBL12 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b4
Xcell_r1_c13 WBL13 RBL13 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b5
Xcell_r1_c14 WBL14 RBL14 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b6
Xcell_r1_c15 WBL15 RBL15 WWL1 WWLB1 RWL1 VDD VSS sumac_cell_b7
Xcell_r2_c0 WBL0 RBL0 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b0
Xcell_r2_c1 WBL1 RBL1 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b1
Xcell_r2_c2 WBL2 RBL2 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b2
Xcell_r2_c3 WBL3 RBL3 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b3
Xcell_r2_c4 WBL4 RBL4 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b4
Xcell_r2_c5 WBL5 RBL5 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b5
Xcell_r2_c6 WBL6 RBL6 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b6
Xcell_r2_c7 WBL7 RBL7 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b7
Xcell_r2_c8 WBL8 RBL8 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b0
Xcell_r2_c9 WBL9 RBL9 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b1
Xcell_r2_c10 WBL10 RBL10 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b2
Xcell_r2_c11 WBL11 RBL11 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b3
Xcell_r2_c12 WBL12 RBL12 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b4
Xcell_r2_c13 WBL13 RBL13 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b5
Xcell_r2_c14 WBL14 RBL14 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b6
Xcell_r2_c15 WBL15 RBL15 WWL2 WWLB2 RWL2 VDD VSS sumac_cell_b7
Xcell_r3_c0 WBL0 RBL0 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b0
Xcell_r3_c1 WBL1 RBL1 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b1
Xcell_r3_c2 WBL2 RBL2 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b2
Xcell_r3_c3 WBL3 RBL3 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b3
Xcell_r3_c4 WBL4 RBL4 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b4
Xcell_r3_c5 WBL5 RBL5 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b5
Xcell_r3_c6 WBL6 RBL6 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b6
Xcell_r3_c7 WBL7 RBL7 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b7
Xcell_r3_c8 WBL8 RBL8 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b0
Xcell_r3_c9 WBL9 RBL9 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b1
Xcell_r3_c10 WBL10 RBL10 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b2
Xcell_r3_c11 WBL11 RBL11 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b3
Xcell_r3_c12 WBL12 RBL12 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b4
Xcell_r3_c13 WBL13 RBL13 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b5
Xcell_r3_c14 WBL14 RBL14 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b6
Xcell_r3_c15 WBL15 RBL15 WWL3 WWLB3 RWL3 VDD VSS sumac_cell_b7
Xcell_r4_c0 WBL0 RBL0 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b0
Xcell_r4_c1 WBL1 RBL1 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b1
Xcell_r4_c2 WBL2 RBL2 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b2
Xcell_r4_c3 WBL3 RBL3 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b3
Xcell_r4_c4 WBL4 RBL4 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b4
Xcell_r4_c5 WBL5 RBL5 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b5
Xcell_r4_c6 WBL6 RBL6 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b6
Xcell_r4_c7 WBL7 RBL7 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b7
Xcell_r4_c8 WBL8 RBL8 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b0
Xcell_r4_c9 WBL9 RBL9 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b1
Xcell_r4_c10 WBL10 RBL10 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b2
Xcell_r4_c11 WBL11 RBL11 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b3
Xcell_r4_c12 WBL12 RBL12 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b4
Xcell_r4_c13 WBL13 RBL13 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b5
Xcell_r4_c14 WBL14 RBL14 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b6
Xcell_r4_c15 WBL15 RBL15 WWL4 WWLB4 RWL4 VDD VSS sumac_cell_b7
Xcell_r5_c0 WBL0 RBL0 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b0
Xcell_r5_c1 WBL1 RBL1 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b1
Xcell_r5_c2 WBL2 RBL2 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b2
Xcell_r5_c3 WBL3 RBL3 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b3
Xcell_r5_c4 WBL4 RBL4 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b4
Xcell_r5_c5 WBL5 RBL5 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b5
Xcell_r5_c6 WBL6 RBL6 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b6
Xcell_r5_c7 WBL7 RBL7 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b7
Xcell_r5_c8 WBL8 RBL8 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b0
Xcell_r5_c9 WBL9 RBL9 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b1
Xcell_r5_c10 WBL10 RBL10 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b2
Xcell_r5_c11 WBL11 RBL11 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b3
Xcell_r5_c12 WBL12 RBL12 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b4
Xcell_r5_c13 WBL13 RBL13 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b5
Xcell_r5_c14 WBL14 RBL14 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b6
Xcell_r5_c15 WBL15 RBL15 WWL5 WWLB5 RWL5 VDD VSS sumac_cell_b7
Xcell_r6_c0 WBL0 RBL0 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b0
Xcell_r6_c1 WBL1 RBL1 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b1
Xcell_r6_c2 WBL2 RBL2 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b2
Xcell_r6_c3 WBL3 RBL3 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b3
Xcell_r6_c4 WBL4 RBL4 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b4
Xcell_r6_c5 WBL5 RBL5 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b5
Xcell_r6_c6 WBL6 RBL6 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b6
Xcell_r6_c7 WBL7 RBL7 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b7
Xcell_r6_c8 WBL8 RBL8 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b0
Xcell_r6_c9 WBL9 RBL9 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b1
Xcell_r6_c10 WBL10 RBL10 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b2
Xcell_r6_c11 WBL11 RBL11 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b3
Xcell_r6_c12 WBL12 RBL12 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b4
Xcell_r6_c13 WBL13 RBL13 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b5
Xcell_r6_c14 WBL14 RBL14 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b6
Xcell_r6_c15 WBL15 RBL15 WWL6 WWLB6 RWL6 VDD VSS sumac_cell_b7
Xcell_r7_c0 WBL0 RBL0 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b0
Xcell_r7_c1 WBL1 RBL1 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b1
Xcell_r7_c2 WBL2 RBL2 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b2
Xcell_r7_c3 WBL3 RBL3 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b3
Xcell_r7_c4 WBL4 RBL4 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b4
Xcell_r7_c5 WBL5 RBL5 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b5
Xcell_r7_c6 WBL6 RBL6 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b6
Xcell_r7_c7 WBL7 RBL7 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b7
Xcell_r7_c8 WBL8 RBL8 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b0
Xcell_r7_c9 WBL9 RBL9 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b1
Xcell_r7_c10 WBL10 RBL10 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b2
Xcell_r7_c11 WBL11 RBL11 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b3
Xcell_r7_c12 WBL12 RBL12 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b4
Xcell_r7_c13 WBL13 RBL13 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b5
Xcell_r7_c14 WBL14 RBL14 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b6
Xcell_r7_c15 WBL15 RBL15 WWL7 WWLB7 RWL7 VDD VSS sumac_cell_b7
Xcell_r8_c0 WBL0 RBL0 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b0
Xcell_r8_c1 WBL1 RBL1 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b1
Xcell_r8_c2 WBL2 RBL2 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b2
Xcell_r8_c3 WBL3 RBL3 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b3
Xcell_r8_c4 WBL4 RBL4 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b4
Xcell_r8_c5 WBL5 RBL5 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b5
Xcell_r8_c6 WBL6 RBL6 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b6
Xcell_r8_c7 WBL7 RBL7 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b7
Xcell_r8_c8 WBL8 RBL8 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b0
Xcell_r8_c9 WBL9 RBL9 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b1
Xcell_r8_c10 WBL10 RBL10 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b2
Xcell_r8_c11 WBL11 RBL11 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b3
Xcell_r8_c12 WBL12 RBL12 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b4
Xcell_r8_c13 WBL13 RBL13 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b5
Xcell_r8_c14 WBL14 RBL14 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b6
Xcell_r8_c15 WBL15 RBL15 WWL8 WWLB8 RWL8 VDD VSS sumac_cell_b7
Xcell_r9_c0 WBL0 RBL0 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b0
Xcell_r9_c1 WBL1 RBL1 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b1
Xcell_r9_c2 WBL2 RBL2 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b2
Xcell_r9_c3 WBL3 RBL3 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b3
Xcell_r9_c4 WBL4 RBL4 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b4
Xcell_r9_c5 WBL5 RBL5 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b5
Xcell_r9_c6 WBL6 RBL6 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b6
Xcell_r9_c7 WBL7 RBL7 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b7
Xcell_r9_c8 WBL8 RBL8 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b0
Xcell_r9_c9 WBL9 RBL9 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b1
Xcell_r9_c10 WBL10 RBL10 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b2
Xcell_r9_c11 WBL11 RBL11 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b3
Xcell_r9_c12 WBL12 RBL12 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b4
Xcell_r9_c13 WBL13 RBL13 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b5
Xcell_r9_c14 WBL14 RBL14 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b6
Xcell_r9_c15 WBL15 RBL15 WWL9 WWLB9 RWL9 VDD VSS sumac_cell_b7
Xcell_r10_c0 WBL0 RBL0 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b0
Xcell_r10_c1 WBL1 RBL1 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b1
Xcell_r10_c2 WBL2 RBL2 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b2
Xcell_r10_c3 WBL3 RBL3 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b3
Xcell_r10_c4 WBL4 RBL4 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b4
Xcell_r10_c5 WBL5 RBL5 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b5
Xcell_r10_c6 WBL6 RBL6 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b6
Xcell_r10_c7 WBL7 RBL7 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b7
Xcell_r10_c8 WBL8 RBL8 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b0
Xcell_r10_c9 WBL9 RBL9 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b1
Xcell_r10_c10 WBL10 RBL10 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b2
Xcell_r10_c11 WBL11 RBL11 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b3
Xcell_r10_c12 WBL12 RBL12 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b4
Xcell_r10_c13 WBL13 RBL13 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b5
Xcell_r10_c14 WBL14 RBL14 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b6
Xcell_r10_c15 WBL15 RBL15 WWL10 WWLB10 RWL10 VDD VSS sumac_cell_b7
Xcell_r11_c0 WBL0 RBL0 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b0
Xcell_r11_c1 WBL1 RBL1 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b1
Xcell_r11_c2 WBL2 RBL2 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b2
Xcell_r11_c3 WBL3 RBL3 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b3
Xcell_r11_c4 WBL4 RBL4 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b4
Xcell_r11_c5 WBL5 RBL5 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b5
Xcell_r11_c6 WBL6 RBL6 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b6
Xcell_r11_c7 WBL7 RBL7 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b7
Xcell_r11_c8 WBL8 RBL8 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b0
Xcell_r11_c9 WBL9 RBL9 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b1
Xcell_r11_c10 WBL10 RBL10 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b2
Xcell_r11_c11 WBL11 RBL11 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b3
Xcell_r11_c12 WBL12 RBL12 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b4
Xcell_r11_c13 WBL13 RBL13 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b5
Xcell_r11_c14 WBL14 RBL14 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b6
Xcell_r11_c15 WBL15 RBL15 WWL11 WWLB11 RWL11 VDD VSS sumac_cell_b7
Xcell_r12_c0 WBL0 RBL0 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b0
Xcell_r12_c1 WBL1 RBL1 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b1
Xcell_r12_c2 WBL2 RBL2 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b2
Xcell_r12_c3 WBL3 RBL3 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b3
Xcell_r12_c4 WBL4 RBL4 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b4
Xcell_r12_c5 WBL5 RBL5 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b5
Xcell_r12_c6 WBL6 RBL6 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b6
Xcell_r12_c7 WBL7 RBL7 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b7
Xcell_r12_c8 WBL8 RBL8 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b0
Xcell_r12_c9 WBL9 RBL9 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b1
Xcell_r12_c10 WBL10 RBL10 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b2
Xcell_r12_c11 WBL11 RBL11 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b3
Xcell_r12_c12 WBL12 RBL12 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b4
Xcell_r12_c13 WBL13 RBL13 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b5
Xcell_r12_c14 WBL14 RBL14 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b6
Xcell_r12_c15 WBL15 RBL15 WWL12 WWLB12 RWL12 VDD VSS sumac_cell_b7
Xcell_r13_c0 WBL0 RBL0 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b0
Xcell_r13_c1 WBL1 RBL1 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b1
Xcell_r13_c2 WBL2 RBL2 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b2
Xcell_r13_c3 WBL3 RBL3 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b3
Xcell_r13_c4 WBL4 RBL4 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b4
Xcell_r13_c5 WBL5 RBL5 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b5
Xcell_r13_c6 WBL6 RBL6 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b6
Xcell_r13_c7 WBL7 RBL7 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b7
Xcell_r13_c8 WBL8 RBL8 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b0
Xcell_r13_c9 WBL9 RBL9 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b1
Xcell_r13_c10 WBL10 RBL10 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b2
Xcell_r13_c11 WBL11 RBL11 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b3
Xcell_r13_c12 WBL12 RBL12 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b4
Xcell_r13_c13 WBL13 RBL13 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b5
Xcell_r13_c14 WBL14 RBL14 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b6
Xcell_r13_c15 WBL15 RBL15 WWL13 WWLB13 RWL13 VDD VSS sumac_cell_b7
Xcell_r14_c0 WBL0 RBL0 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b0
Xcell_r14_c1 WBL1 RBL1 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b1
Xcell_r14_c2 WBL2 RBL2 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b2
Xcell_r14_c3 WBL3 RBL3 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b3
Xcell_r14_c4 WBL4 RBL4 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b4
Xcell_r14_c5 WBL5 RBL5 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b5
Xcell_r14_c6 WBL6 RBL6 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b6
Xcell_r14_c7 WBL7 RBL7 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b7
Xcell_r14_c8 WBL8 RBL8 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b0
Xcell_r14_c9 WBL9 RBL9 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b1
Xcell_r14_c10 WBL10 RBL10 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b2
Xcell_r14_c11 WBL11 RBL11 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b3
Xcell_r14_c12 WBL12 RBL12 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b4
Xcell_r14_c13 WBL13 RBL13 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b5
Xcell_r14_c14 WBL14 RBL14 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b6
Xcell_r14_c15 WBL15 RBL15 WWL14 WWLB14 RWL14 VDD VSS sumac_cell_b7
Xcell_r15_c0 WBL0 RBL0 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b0
Xcell_r15_c1 WBL1 RBL1 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b1
Xcell_r15_c2 WBL2 RBL2 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b2
Xcell_r15_c3 WBL3 RBL3 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b3
Xcell_r15_c4 WBL4 RBL4 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b4
Xcell_r15_c5 WBL5 RBL5 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b5
Xcell_r15_c6 WBL6 RBL6 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b6
Xcell_r15_c7 WBL7 RBL7 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b7
Xcell_r15_c8 WBL8 RBL8 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b0
Xcell_r15_c9 WBL9 RBL9 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b1
Xcell_r15_c10 WBL10 RBL10 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b2
Xcell_r15_c11 WBL11 RBL11 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b3
Xcell_r15_c12 WBL12 RBL12 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b4
Xcell_r15_c13 WBL13 RBL13 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b5
Xcell_r15_c14 WBL14 RBL14 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b6
Xcell_r15_c15 WBL15 RBL15 WWL15 WWLB15 RWL15 VDD VSS sumac_cell_b7
.ends sumac_array
