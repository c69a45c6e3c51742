# emq template loader
set emq_template [file dirname [file normalize [info script]]]
foreach part {rules frame devices chains pins cell modules route} {
    source [file join $emq_template $part.tcl]
}
