* a netlist with comments only
* .SUBCKT tsinv_1 A VGND VNB VPB VPWR Y
