* row378 test case: the extracted netlist of yqt_case as Magic's ext2spice
* writes one (devices unmerged); every L in device.l_set: row378.7 passes.
.subckt yqt_case A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
