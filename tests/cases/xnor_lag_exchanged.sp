* stand-ins of xnor_lag_known.sp exchanged between the two cells, so that emq_xnx2_1 is the
* slower and hungrier one and the power ratio is 1/3
.subckt emq_xnx2b_1 A B VGND VNB VPB VPWR X X_N
XSTANDIN A B VGND VPWR X X_N xnor_standin fall_lag=50p rise_lag=20p resistance=400k capacitance=10f
.ends

.subckt emq_xnx2_1 A B VGND VNB VPB VPWR X X_N
XSTANDIN A B VGND VPWR X X_N xnor_standin fall_lag=30p rise_lag=90p resistance=100k capacitance=20f
.ends
