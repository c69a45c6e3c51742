# emq template loader
set emq_template [file dirname [file normalize [info script]]]
foreach part {rules frame devices chains pins cell modules route} {
    source [file join $emq_template $part.tcl]
}

# the QA kit's layout reader finds the pieces of each pin's net
foreach part {geometry limits layout} {
    source [file join $emq_template .. qa $part.tcl]
}
