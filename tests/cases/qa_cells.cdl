* QA kit test cells: ports only, for sign-off's lef group
.SUBCKT qa_case_ok A B VGND VPWR
.ENDS
.SUBCKT qa_case_lef A VGND VPWR
.ENDS
