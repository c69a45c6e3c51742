* Structured Approach for Designing 4:2 Compressor, Fig. 2 (architecture of the 4:2 compressor),
* design CCAA: XOR1 and XOR2 as Fig. 3(c), XOR3 as Fig. 4(a), XOR4 as Fig. 5(a), and two
* Fig. 6 multiplexers, with inverters on S, C and COUT.
* Our copy of the paper holds the text and captions but not the drawings. The modules are
* rebuilt from the text, as in emq_xnx2_1 and emq_mux2_1. Each module gives the complement
* that its output inverter needs: XOR4 takes H3 in the opposite polarity, so it makes S_N,
* and the multiplexers pass the complements of their data, X1_N from the input inverter of
* XOR1, X4_N from that of XOR2, CIN_N from that of XOR4, and X3_N from an inverter of its own.
* Sizes for SKY130: L = 0.15 um, nfet_01v8 W = 0.42 um, pfet_01v8_hvt W = 0.84 um.

* Fig. 3(c): H = A ^ B, H_P = !H, A_N = !A
.SUBCKT emq_cmp42_1_xor3c A B A_N H H_P VGND VNB VPB VPWR
MN0 A_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 A_N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
MN1 H A_N B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 H A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
MP2 H B A VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
MN2 H B N1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN3 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MN4 H_P H VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP4 H_P H VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS

* Fig. 4(a): H = A ^ B from both polarities of both inputs, H_P = !H
.SUBCKT emq_cmp42_1_xor4a A A_N B B_N H H_P VGND VNB VPB VPWR
MN0 H A_N B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 H A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
MN1 H A B_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 H A_N B_N VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
MN2 H_P H VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP2 H_P H VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS

* Fig. 5(a): Y = A ^ B from both polarities of A, B_N = !B
.SUBCKT emq_cmp42_1_xor5a A A_N B B_N Y VGND VNB VPB VPWR
MN0 B_N B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 B_N B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
MN1 Y A_N B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 Y A B VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
MN2 Y A B_N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP2 Y A_N B_N VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS

* Fig. 6: Y = S ? D1 : D0, two transmission gates
.SUBCKT emq_cmp42_1_mux6 D0 D1 S S_N Y VNB VPB
MN0 Y S_N D0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 Y S D0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
MN1 Y S D1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 Y S_N D1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS

.SUBCKT emq_cmp42_1_inv A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ENDS

.SUBCKT emq_cmp42_1 X1 X2 X3 X4 CIN VGND VNB VPB VPWR C COUT S
* first level: H1 = X1 ^ X2, H2 = X3 ^ X4
XXOR1 X1 X2 X1_N H1 H1_P VGND VNB VPB VPWR emq_cmp42_1_xor3c
XXOR2 X4 X3 X4_N H2 H2_P VGND VNB VPB VPWR emq_cmp42_1_xor3c
* second level: H3 = H1 ^ H2
XXOR3 H1 H1_P H2 H2_P H3 H3_P VGND VNB VPB VPWR emq_cmp42_1_xor4a
* S_N = !(H3 ^ CIN), with H3 in the opposite polarity
XXOR4 H3_P H3 CIN CIN_N S_N VGND VNB VPB VPWR emq_cmp42_1_xor5a
* COUT_N = H1 ? X3_N : X1_N, C_N = H3 ? CIN_N : X4_N
XINVX3 X3 X3_N VGND VNB VPB VPWR emq_cmp42_1_inv
XMUXCOUT X1_N X3_N H1 H1_P COUT_N VNB VPB emq_cmp42_1_mux6
XMUXC X4_N CIN_N H3 H3_P C_N VNB VPB emq_cmp42_1_mux6
* output inverters
XINVS S_N S VGND VNB VPB VPWR emq_cmp42_1_inv
XINVC C_N C VGND VNB VPB VPWR emq_cmp42_1_inv
XINVCOUT COUT_N COUT VGND VNB VPB VPWR emq_cmp42_1_inv
.ENDS
