* row378 test case: an extraction without a transistor: row378.7 fails.
.subckt yqt_case A Y VDD VSS
.ends
