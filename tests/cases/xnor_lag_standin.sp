* XOR-XNOR stand-in with known lag and supply power, for tests/xnor_lag.test.sh

* X is the XOR of the pin voltages. X_N is X inverted and delayed by two ideal lines, one
* per edge: the later of the two copies sets the falling edge when fall_lag is the longer,
* the earlier one otherwise. The supply feeds a resistor, and a capacitor that is charged
* from it on every rising X and dumped to ground on every falling X, so the supply power
* is vdd^2 / resistance + capacitance * vdd^2 * (rising edges of X) / (time).
.subckt xnor_standin A B VGND VPWR X X_N fall_lag=30p rise_lag=90p resistance=100k capacitance=20f
BX X VGND V = v(VPWR, VGND) * (v(A, VGND) + v(B, VGND) - 2 * v(A, VGND) * v(B, VGND) / v(VPWR, VGND)) / v(VPWR, VGND)

* delayed copies
TFALL X VGND x_fall VGND Z0=50 TD={fall_lag}
RFALL x_fall VGND 50
TRISE X VGND x_rise VGND Z0=50 TD={rise_lag}
RRISE x_rise VGND 50
BX_N X_N VGND V = v(VPWR, VGND) - ({fall_lag} > {rise_lag} ? min(v(x_fall, VGND), v(x_rise, VGND)) : max(v(x_fall, VGND), v(x_rise, VGND)))

* supply load
RSUPPLY VPWR VGND {resistance}
BCHARGE charge VGND V = v(X, VGND) / v(VPWR, VGND)
BDUMP dump VGND V = 1 - v(X, VGND) / v(VPWR, VGND)
SCHARGE VPWR bucket charge VGND bucket_switch
SDUMP bucket VGND dump VGND bucket_switch
CBUCKET bucket VGND {capacitance}
.model bucket_switch sw vt=0.5 vh=0 ron=10k roff=1e12
.ends
