* emq_xnx2_1 with X_N held at its supply, so X_N never switches
.subckt emq_xnx2b_1 A B VGND VNB VPB VPWR X X_N
XSTANDIN A B VGND VPWR X X_N xnor_standin fall_lag=30p rise_lag=90p resistance=100k capacitance=20f
.ends

.subckt emq_xnx2_1 A B VGND VNB VPB VPWR X X_N
XSTANDIN A B VGND VPWR X x_n_open xnor_standin fall_lag=50p rise_lag=20p resistance=400k capacitance=10f
RSTUCK X_N VPWR 1
.ends
