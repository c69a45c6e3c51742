# emq template loader
set emq_template [file dirname [file normalize [info script]]]
foreach part {rules frame devices chains pins cell} {
    source [file join $emq_template $part.tcl]
}
