* test cases: inverters that the template cannot draw as written
.SUBCKT emq_case_wide A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
.SUBCKT emq_case_long A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
.SUBCKT emq_case_lvt A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
.SUBCKT emq_case_fingers A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
