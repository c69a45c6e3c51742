* emq_xnx2b_1 with X and X_N exchanged at its pins
.subckt emq_xnx2b_1 A B VGND VNB VPB VPWR X X_N
XSTANDIN A B VGND VPWR X_N X xnor_standin fall_lag=30p rise_lag=90p resistance=100k capacitance=20f
.ends

.subckt emq_xnx2_1 A B VGND VNB VPB VPWR X X_N
XSTANDIN A B VGND VPWR X X_N xnor_standin fall_lag=50p rise_lag=20p resistance=400k capacitance=10f
.ends
