* two-level test schematic: a NAND2 with its inner stack node, and a buffer of two NAND2 inverters
.SUBCKT emq_case_nand A B Y VGND VPWR
MN0 Y A N1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN1 N1 B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
MP1 Y B VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS
.SUBCKT emq_case_pair A Y VGND VPWR
XU1 A A MID VGND VPWR emq_case_nand
XU2 MID MID Y VGND VPWR emq_case_nand
.ENDS
.SUBCKT emq_case_top A Y VGND VPWR
XPAIR A Y VGND VPWR emq_case_pair
.ENDS
.SUBCKT emq_case_short A Y VGND VPWR
XU1 A Y VGND emq_case_nand
.ENDS
.SUBCKT emq_case_loop A Y
XU1 A Y emq_case_loop
.ENDS
