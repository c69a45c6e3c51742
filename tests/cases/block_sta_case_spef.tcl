# Writes the parasitics of tests/cases/block_sta_case.v for tests/block_timing.test.sh:
# every net annotated with no capacitance, so each delay stays a table entry.
#   tclsh tests/cases/block_sta_case_spef.tcl OUT.spef
set nets {
    a {{*P a I} {*I b_xor12:A I}}
    b {{*P b I} {*I b_xor12:B I}}
    c {{*P c I} {*I b_xor34:A I}}
    d {{*P d I} {*I b_xor34:B I}}
    x {{*I b_xor12:X O} {*P x O}}
    y {{*I b_xor34:X O} {*P y O}}
}
set channel [open [lindex $argv 0] w]
puts $channel {*SPEF "IEEE 1481-1998"
*DESIGN "column"
*DATE "timing case"
*VENDOR "emq"
*PROGRAM "tests/cases/block_sta_case_spef.tcl"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
a I
b I
c I
d I
x O
y O}
foreach {net connections} $nets {
    puts $channel "\n*D_NET $net 0\n*CONN"
    foreach connection $connections {
        puts $channel $connection
    }
    puts $channel "*END"
}
close $channel
