.subckt bitcell WL BL BLB VDD VSS
XQ QB Q WL BL VDD VSS bitcell_half
XQB Q QB WL BLB VDD VSS bitcell_half
.ends bitcell
