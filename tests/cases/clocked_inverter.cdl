* test case: a clocked inverter, whose EN gate has no pad room at the least pitches
.SUBCKT emq_case_clocked A EN EN_N VGND VNB VPB VPWR Y
MN0 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN1 Y EN N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 P1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
MP1 Y EN_N P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
