* test case: a cell with no devices of its own but the rails
.SUBCKT emq_case_broken VGND VNB VPB VPWR
MN0 VGND VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
