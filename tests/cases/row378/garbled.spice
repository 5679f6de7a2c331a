* row378 test case: an extracted netlist that cannot be read (a device
* line without its L): row378.7 fails.
.subckt yqt_case A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
