.subckt bitcell WL BL BLB VDD VSSA VSS
XQ QB Q WL BL VDD VSSA VSS bitcell_half
XQB Q QB WL BLB VDD VSSA VSS bitcell_half
.ends bitcell
