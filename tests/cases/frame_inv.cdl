* test cases: the template inverter and three copies with one band or row just past a limit
.SUBCKT emq_case_inv A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
.SUBCKT emq_case_nsdm_high A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
.SUBCKT emq_case_pad_high A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
.SUBCKT emq_case_npc_short A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
