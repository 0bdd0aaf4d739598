* two halves, the second written over a continuation line
.subckt bw_pair INP INN SI VSS
XLEFT INP SI VSS bw_half
XRIGHT INN SI
+ VSS bw_half
.ends
