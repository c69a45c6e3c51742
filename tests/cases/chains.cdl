* test case: devices for the chain placement tests
.SUBCKT emq_case_chains A B C VGND VNB VPB VPWR Y Z
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN1 Z B N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN2 N1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
MP1 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
MP2 Z C VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=0.84 l=0.15
.ENDS
