* row378 test case: one device's L one grid step above 0.13 um, the
* other on the set: row378.7 fails (fault 2 of the yaqa brief, section 7).
.subckt yqt_case A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.135u
.ends
