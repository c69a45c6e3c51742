* Stand-in cell pulled up and down through 65 kohm, which leaves its output near 90% of the
* supply at the end of its window at 122.5 ps and 5.9 fF
.model slow sw vt=0.9 ron=65k roff=1e15
.subckt standin_inv A VGND VNB VPB VPWR Y
SUP VPWR Y VPWR A slow
SDOWN Y VGND A VGND slow
CPIN A VGND 3f
.ends
