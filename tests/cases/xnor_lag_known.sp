* stand-ins: emq_xnx2b_1 lags 30 ps falling and 90 ps rising, and draws 48.6 uW at 1.8 V;
* emq_xnx2_1 lags 50 ps falling and 20 ps rising, and draws 16.2 uW
.subckt emq_xnx2b_1 A B VGND VNB VPB VPWR X X_N
XSTANDIN A B VGND VPWR X X_N xnor_standin fall_lag=30p rise_lag=90p resistance=100k capacitance=20f
.ends

.subckt emq_xnx2_1 A B VGND VNB VPB VPWR X X_N
XSTANDIN A B VGND VPWR X X_N xnor_standin fall_lag=50p rise_lag=20p resistance=400k capacitance=10f
.ends
