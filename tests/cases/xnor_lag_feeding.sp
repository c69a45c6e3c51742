* emq_xnx2_1 pushing 20 uA back into its supply, more than its stand-in draws
.subckt emq_xnx2b_1 A B VGND VNB VPB VPWR X X_N
XSTANDIN A B VGND VPWR X X_N xnor_standin fall_lag=30p rise_lag=90p resistance=100k capacitance=20f
.ends

.subckt emq_xnx2_1 A B VGND VNB VPB VPWR X X_N
XSTANDIN A B VGND VPWR X X_N xnor_standin fall_lag=50p rise_lag=20p resistance=400k capacitance=10f
IFEED VGND VPWR 20u
.ends
