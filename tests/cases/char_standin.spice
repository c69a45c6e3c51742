* Stand-in cell for the characteriser, whose figures follow from closed forms: the output is pulled up
* through 20 kohm and down through 10 kohm by ideal switches at half the supply, an inner
* 10 fF node follows the output, 1 Mohm sits across the supply while A is high, and the
* input carries 3 fF.
.model pull_up sw vt=0.9 ron=20k roff=1e15
.model pull_down sw vt=0.9 ron=10k roff=1e15
.model fast sw vt=0.9 ron=100 roff=1e15
.subckt standin_inv A VGND VNB VPB VPWR Y
SUP VPWR Y VPWR A pull_up
SDOWN Y VGND A VGND pull_down
SINNERUP VPWR INNER VPWR A fast
SINNERDOWN INNER VGND A VGND fast
CINNER INNER VGND 10f
SLEAK VPWR LEAK A VGND fast
RLEAK LEAK VGND 1meg
CPIN A VGND 3f
.ends
