* Stand-in cell whose output never moves, so every delay measure fails
.subckt standin_inv A VGND VNB VPB VPWR Y
RSTUCK Y VGND 1k
CPIN A VGND 3f
.ends
