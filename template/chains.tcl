# emq device chains: schematic devices, diffusion chains, placement and drawing
#
# A cell source gives each diffusion chain as nodes and gate nets in turn, for example
# the NMOS chain {A_N (A) VGND (A) n1 (B) X (A_N) B}. The placer sets every x from the
# rule table, shares one contact between neighbouring devices, leaves the inner node of
# a stack without a contact, and puts the NMOS and PMOS gates of one net on one poly
# line wherever the order of the two rows allows.

namespace eval emq {
    variable schematic
    array set schematic {}
    variable chains
    array set chains {n {} p {}}
    variable placed
    array set placed {}
}

# Subcircuit ports, nets and MOS devices of one cell from its CDL. Instances of
# subcircuits of the same file are flattened: device XXOR1/MN0, and an inner net N1 of
# XXOR1 becomes XXOR1_N1, as in the netlist that sign-off extracts.
proc emq::schematic_read {path name} {
    variable schematic
    if {[catch {open $path r} channel]} {
        error "schematic: cannot read $path"
    }
    set text [read $channel]
    close $channel
    set text [string map [list "\n+" " "] $text]

    # every subcircuit's ports and lines
    set bodies [dict create]
    set current ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string toupper [lindex $words 0]]
        if {$head eq ".SUBCKT"} {
            set current [lindex $words 1]
            dict set bodies $current [dict create ports [lrange $words 2 end] lines {} ended 0]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {$head eq ".ENDS"} {
            dict set bodies $current ended 1
            set current ""
            continue
        }
        dict with bodies $current {
            lappend lines $line
        }
    }
    if {![dict exists $bodies $name]} {
        error "schematic: $path has no subcircuit $name"
    }
    if {![dict get $bodies $name ended]} {
        error "schematic: $path: subcircuit $name has no .ENDS"
    }

    array unset schematic
    set ports [dict get $bodies $name ports]
    set nets $ports
    set devices [schematic_expand $path $bodies $name "" [dict create] {}]
    if {[llength $devices] == 0} {
        error "schematic: $path: subcircuit $name has no devices"
    }
    foreach device $devices {
        lassign $device device_name type drain gate source
        foreach net [list $drain $gate $source] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    set schematic(name) $name
    set schematic(ports) $ports
    set schematic(nets) $nets
    set schematic(devices) $devices
    set schematic(undrawn) $devices
    set schematic(final) 1
}

# devices of subcircuit NAME, with its nets renamed through MAP and inner nets prefixed
proc emq::schematic_expand {path bodies name prefix map stack} {
    if {$name in $stack} {
        error "schematic: $path: subcircuit $name contains itself"
    }
    lappend stack $name
    set body [dict get $bodies $name]
    if {![dict get $body ended]} {
        error "schematic: $path: subcircuit $name has no .ENDS"
    }
    set rename [list apply {{map prefix net} {
        if {[dict exists $map $net]} {
            return [dict get $map $net]
        }
        return "$prefix$net"
    }} $map $prefix]
    set devices {}
    foreach line [dict get $body lines] {
        set words [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index $line 0]]
        if {$kind eq "X"} {
            set instance [lindex $words 0]
            set child [lindex $words end]
            if {![dict exists $bodies $child]} {
                error "schematic: $path: instance $instance names the subcircuit '$child', which the file does not hold"
            }
            set child_ports [dict get $bodies $child ports]
            set actual [lrange $words 1 end-1]
            if {[llength $actual] != [llength $child_ports]} {
                error "schematic: $path: instance $instance has [llength $actual] nets for the [llength $child_ports] ports of $child"
            }
            set child_map [dict create]
            foreach port $child_ports net $actual {
                dict set child_map $port [{*}$rename $net]
            }
            foreach device [schematic_expand $path $bodies $child "$prefix${instance}_" $child_map $stack] {
                lset device 0 "$instance/[lindex $device 0]"
                lappend devices $device
            }
            continue
        }
        if {$kind ne "M"} {
            error "schematic: $path: cannot read the line '$line'"
        }
        if {[llength $words] < 6} {
            error "schematic: $path: device line '$line' has fewer than six fields"
        }
        lassign $words device drain gate source body model
        if {[string match *nfet* $model]} {
            set type n
        } elseif {[string match *pfet* $model]} {
            set type p
        } else {
            error "schematic: $path: device $device has the model '$model', neither nfet nor pfet"
        }
        set size [dict create model $model w "" l "" m 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(w|l|m)=(.+)$} [string tolower $word] -> key value]} {
                dict set size $key $value
            }
        }
        lappend devices [list $device $type [{*}$rename $drain] [{*}$rename $gate] \
            [{*}$rename $source] $size]
    }
    return $devices
}

proc emq::chains_reset {} {
    variable chains
    variable placed
    array set chains {n {} p {}}
    array unset placed
}

# one diffusion chain of row n or p: node (gate) node (gate) node ...
proc emq::chain {row tokens} {
    variable chains
    if {$row ni {n p}} {
        error "chain: row must be n or p, found '$row'"
    }
    set count [expr {[llength $chains($row)] + 1}]
    set where "chain $row$count"
    if {[catch {llength $tokens} length] || $length == 0} {
        error "$where: the chain is empty"
    }
    set nodes {}
    set gates {}
    set index 0
    foreach token $tokens {
        incr index
        set gate_like [regexp {^\((.*)\)$} $token -> inner]
        if {$index % 2 == 1} {
            if {$gate_like} {
                error "$where: token $index '$token' is a gate where a node must stand"
            }
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $token]} {
                error "$where: token $index '$token' is neither a node nor a gate written (NET)"
            }
            lappend nodes $token
        } else {
            if {!$gate_like || ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $inner]} {
                error "$where: token $index '$token' is not a gate written (NET)"
            }
            lappend gates $inner
        }
    }
    if {$length % 2 == 0} {
        error "$where: the chain ends with a gate; it must end with a node"
    }
    if {[llength $gates] == 0} {
        error "$where: the chain has no device"
    }
    lappend chains($row) [list $nodes $gates]
}

# rule-table distances along a chain, between centres
proc emq::chain_pitches {} {
    variable frame
    set half_pair [pair_half [rule licon.size] [rule licon.space]]
    set half_gate [expr {$frame(gate_length) / 2.0}]
    set contact_gate [expr {$half_pair + [rule licon.gate_space] + $half_gate}]
    set end [expr {$half_pair + [rule licon.diff_side]}]
    dict set pitch contact_gate $contact_gate
    dict set pitch end $end
    dict set pitch contacted [expr {2.0 * $contact_gate}]
    dict set pitch stacked [expr {$frame(gate_length) + [rule poly.space]}]
    dict set pitch break [expr {2.0 * ($contact_gate + $end) + [rule diff.space]}]
    dict set pitch edge [diff_edge]
    return $pitch
}

# devices of the chains against the schematic, net by net; returns nothing or fails
proc emq::chains_check {} {
    variable chains
    variable schematic
    if {![info exists schematic(nets)]} {
        error "chains: no schematic is read"
    }
    foreach row {n p} {
        set count 0
        foreach chain $chains($row) {
            incr count
            lassign $chain nodes gates
            foreach net [concat $nodes $gates] {
                if {$net ni $schematic(nets)} {
                    error "chain $row$count: net '$net' is not in the schematic of $schematic(name)"
                }
            }
        }
    }

    # the template draws one finger of each kind at one size
    variable frame
    set kinds [dict create n [list sky130_fd_pr__nfet_01v8 $frame(nmos_width)] \
        p [list sky130_fd_pr__pfet_01v8_hvt $frame(pmos_width)]]
    foreach device $schematic(devices) {
        lassign $device name type drain gate source size
        lassign [dict get $kinds $type] model width
        if {[dict get $size model] ne $model} {
            error "chains: schematic device $name is a [dict get $size model]; the template draws $model"
        }
        foreach {key want} [list w $width l $frame(gate_length) m 1] {
            set value [dict get $size $key]
            if {![string is double -strict $value] || abs($value - $want) > 1e-6} {
                error "chains: schematic device $name has $key=$value; the template draws $key=$want"
            }
        }
    }

    # each device as type, gate and its two diffusion nets in order
    set drawn {}
    foreach row {n p} {
        foreach chain $chains($row) {
            lassign $chain nodes gates
            for {set k 0} {$k < [llength $gates]} {incr k} {
                set ends [lsort [list [lindex $nodes $k] [lindex $nodes [expr {$k + 1}]]]]
                lappend drawn [list $row [lindex $gates $k] {*}$ends]
            }
        }
    }
    set left $schematic(undrawn)
    foreach device $drawn {
        set index [lsearch -exact [device_keys $left] $device]
        if {$index < 0} {
            lassign $device type gate a b
            error "chains: the $type device $a ($gate) $b is not in the schematic, or is drawn twice"
        }
        set left [lreplace $left $index $index]
    }
    if {$schematic(final) && [llength $left] > 0} {
        error "chains: no chain holds the schematic devices [device_names $left]"
    }
    return $left
}

# each device as type, gate and its two diffusion nets in order
proc emq::device_keys {devices} {
    set keys {}
    foreach device $devices {
        lassign $device name type drain gate source
        lappend keys [list $type $gate {*}[lsort [list $drain $source]]]
    }
    return $keys
}

proc emq::device_names {devices} {
    set names {}
    foreach key [device_keys $devices] {
        lassign $key type gate a b
        lappend names "$type $a ($gate) $b"
    }
    return [join $names {, }]
}

# A node needs no contact when it is inside a chain, joins exactly two diffusions and no
# gate, and is no port: the inner node of a stack.
proc emq::needs_contact {net inner} {
    variable schematic
    if {!$inner || $net in $schematic(ports)} {
        return 1
    }
    set diffusions 0
    foreach device $schematic(devices) {
        lassign $device name type drain gate source
        if {$gate eq $net} {
            return 1
        }
        if {$drain eq $net} {incr diffusions}
        if {$source eq $net} {incr diffusions}
    }
    return [expr {$diffusions != 2}]
}

# Longest common run of gate nets, in order, between the two rows. Returns pairs of
# gate indices; at each step the earliest pair that keeps the count greatest is taken.
proc emq::align {nets_n nets_p} {
    set count_n [llength $nets_n]
    set count_p [llength $nets_p]
    for {set i $count_n} {$i >= 0} {incr i -1} {
        for {set j $count_p} {$j >= 0} {incr j -1} {
            if {$i == $count_n || $j == $count_p} {
                set best($i,$j) 0
            } elseif {[lindex $nets_n $i] eq [lindex $nets_p $j]} {
                set best($i,$j) [expr {1 + $best([expr {$i + 1}],[expr {$j + 1}])}]
            } else {
                set best($i,$j) [lindex [span [list $best([expr {$i + 1}],$j) \
                    $best($i,[expr {$j + 1}])]] 1]
            }
        }
    }
    set pairs {}
    set i 0
    set j 0
    while {$i < $count_n && $j < $count_p} {
        if {[lindex $nets_n $i] eq [lindex $nets_p $j]
                && $best($i,$j) == 1 + $best([expr {$i + 1}],[expr {$j + 1}])} {
            lappend pairs [list $i $j]
            incr i
            incr j
        } elseif {$best([expr {$i + 1}],$j) >= $best($i,[expr {$j + 1}])} {
            incr i
        } else {
            incr j
        }
    }
    return $pairs
}

# Place the chains. Options:
#   -start X        left diffusion edge of both rows (default: half diff.space in)
#   -space {R K D}  gate K of row R (from 0) at least D further right than the rules put it
#   -at {R K X}     gate K of row R exactly at X; the check below stops on any rule broken
#   -apart {R K}    gate K of row R shares no poly line with the other row
#   -joined {R K}   gate K of row R needs no pad: the source joins its line to another
#                   line of its net, under the NMOS row or along the pad row
proc emq::place {args} {
    variable chains
    variable placed
    variable width
    set pitch [chain_pitches]
    set start [dict get $pitch edge]
    set spaces {}
    set fixed {}
    set apart {}
    set joined {}
    foreach {option value} $args {
        switch -- $option {
            -start {set start $value}
            -space {lappend spaces $value}
            -at {lappend fixed $value}
            -apart {lappend apart $value}
            -joined {lappend joined $value}
            default {error "place: unknown option '$option'"}
        }
    }
    foreach row {n p} {
        if {[llength $chains($row)] == 0} {
            error "place: the [expr {$row eq "n" ? "NMOS" : "PMOS"}] row has no chain"
        }
    }
    set undrawn [chains_check]

    # gates of each row in order, with the least distance from the gate before
    foreach row {n p} {
        set gates($row) {}
        set chain_index 0
        foreach chain $chains($row) {
            lassign $chain nodes nets
            for {set k 0} {$k < [llength $nets]} {incr k} {
                if {$k > 0} {
                    set inner [lindex $nodes $k]
                    set key [expr {[needs_contact $inner 1] ? "contacted" : "stacked"}]
                    set before [dict get $pitch $key]
                } elseif {$chain_index == 0} {
                    set before [expr {[dict get $pitch end] + [dict get $pitch contact_gate]}]
                } else {
                    set before [dict get $pitch break]
                }
                lappend gates($row) [dict create net [lindex $nets $k] chain $chain_index \
                    position $k before $before extra 0.0 line {}]
            }
            incr chain_index
        }
        set nets_of($row) {}
        foreach gate $gates($row) {
            lappend nets_of($row) [dict get $gate net]
        }
    }
    foreach item $spaces {
        lassign $item row k extra
        set gate [gate_entry gates $row $k -space]
        dict set gate extra $extra
        lset gates($row) $k $gate
    }
    foreach item $fixed {
        lassign $item row k x
        set gate [gate_entry gates $row $k -at]
        dict set gate at $x
        lset gates($row) $k $gate
    }
    foreach item $apart {
        lassign $item row k
        gate_entry gates $row $k -apart
        lset nets_of($row) $k "$row.$k.apart"
    }
    foreach item $joined {
        lassign $item row k
        set gate [gate_entry gates $row $k -joined]
        dict set gate joined 1
        lset gates($row) $k $gate
    }

    # shared lines
    set partner_n {}
    set partner_p {}
    foreach pair [align $nets_of(n) $nets_of(p)] {
        lassign $pair i j
        dict set partner_n $i $j
        dict set partner_p $j $i
    }

    # sweep from left to right
    set poly_pitch [dict get $pitch stacked]
    set count_n [llength $gates(n)]
    set count_p [llength $gates(p)]
    set x_of(n) {}
    set x_of(p) {}
    set i 0
    set j 0
    set line 0
    while {$i < $count_n || $j < $count_p} {
        set pair_i [expr {$i < $count_n && [dict exists $partner_n $i] && [dict get $partner_n $i] == $j}]
        if {$pair_i} {
            set members [list n $i p $j]
        } elseif {$i < $count_n && [dict exists $partner_n $i]} {
            set members [list p $j]
        } elseif {$j < $count_p && [dict exists $partner_p $j]} {
            set members [list n $i]
        } elseif {$i >= $count_n} {
            set members [list p $j]
        } elseif {$j >= $count_p} {
            set members [list n $i]
        } elseif {[least_x gates x_of n $i $start] <= [least_x gates x_of p $j $start]} {
            set members [list n $i]
        } else {
            set members [list p $j]
        }

        set candidates {}
        set at {}
        foreach {row k} $members {
            lappend candidates [least_x gates x_of $row $k $start]
            set gate [lindex $gates($row) $k]
            if {[dict exists $gate at]} {
                lappend at [dict get $gate at]
            }
        }
        set x [lindex [span $candidates] 1]

        # an unshared gate keeps a poly space from every gate of the other row
        set shared [expr {[llength $members] == 4}]
        if {$shared} {
            set others {}
        } else {
            set others $x_of([expr {[lindex $members 0] eq "n" ? "p" : "n"}])
        }
        set moved 1
        while {$moved} {
            set moved 0
            foreach other $others {
                if {abs($x - $other) < $poly_pitch - 1e-9} {
                    set x [expr {$other + $poly_pitch}]
                    set moved 1
                }
            }
        }
        if {[llength [lsort -unique -real $at]] > 1} {
            error "place: -at gives one shared line two positions, [join $at { and }]"
        }
        if {[llength $at] > 0} {
            set x [lindex $at 0]
        }

        foreach {row k} $members {
            lappend x_of($row) $x
            set gate [lindex $gates($row) $k]
            dict set gate x $x
            dict set gate line $line
            dict set gate shared $shared
            lset gates($row) $k $gate
        }
        incr line
        if {[lsearch -exact $members n] >= 0} {incr i}
        if {[lsearch -exact $members p] >= 0} {incr j}
    }

    # contacts and nodes
    array unset placed
    set placed(gates) [list n $gates(n) p $gates(p)]
    set placed(nodes) {}
    set placed(strips) {}
    foreach row {n p} {
        set chain_index 0
        set offset 0
        foreach chain $chains($row) {
            lassign $chain nodes nets
            set first [lindex $gates($row) $offset]
            set last_k [expr {$offset + [llength $nets] - 1}]
            set last [lindex $gates($row) $last_k]
            set count [llength $nodes]
            for {set k 0} {$k < $count} {incr k} {
                set net [lindex $nodes $k]
                set inner [expr {$k > 0 && $k < $count - 1}]
                set contacted [needs_contact $net $inner]
                if {$k == 0} {
                    set x [expr {[dict get $first x] - [dict get $pitch contact_gate]}]
                } elseif {$k == $count - 1} {
                    set x [expr {[dict get $last x] + [dict get $pitch contact_gate]}]
                } else {
                    set left [dict get [lindex $gates($row) [expr {$offset + $k - 1}]] x]
                    set right [dict get [lindex $gates($row) [expr {$offset + $k}]] x]
                    set x [expr {($left + $right) / 2.0}]
                }
                lappend placed(nodes) [dict create row $row net $net x $x contacted $contacted \
                    chain $chain_index]
            }
            set x1 [expr {[dict get $first x] - [dict get $pitch contact_gate] - [dict get $pitch end]}]
            set x2 [expr {[dict get $last x] + [dict get $pitch contact_gate] + [dict get $pitch end]}]
            lappend placed(strips) [list $row $x1 $x2]
            incr offset [llength $nets]
            incr chain_index
        }
    }
    set rights {}
    foreach strip $placed(strips) {
        lappend rights [lindex $strip 2]
    }
    set placed(right) [expr {[lindex [span $rights] 1] + [dict get $pitch edge]}]
    place_check $width

    # a tile of a compound cell takes its devices out of the schematic's pool
    variable schematic
    if {!$schematic(final)} {
        set schematic(undrawn) $undrawn
    }
    return $placed(right)
}

proc emq::gate_entry {gates_name row k option} {
    upvar 1 $gates_name gates
    if {$row ni {n p} || ![string is integer -strict $k] || $k < 0 || $k >= [llength $gates($row)]} {
        error "place: $option names gate '$k' of row '$row', which does not exist"
    }
    return [lindex $gates($row) $k]
}

# least x of gate k of a row, from the gate before it or the start
proc emq::least_x {gates_name x_name row k start} {
    upvar 1 $gates_name gates $x_name x_of
    set gate [lindex $gates($row) $k]
    set before [expr {[dict get $gate before] + [dict get $gate extra]}]
    if {$k == 0} {
        return [expr {$start + $before}]
    }
    return [expr {[lindex $x_of($row) end] + $before}]
}

# Check a placement against the rule table, independently of how it was made.
# width 0 skips the cell-edge items.
proc emq::place_check {width} {
    variable placed
    variable frame
    set pitch [chain_pitches]
    set half_pair [pair_half [rule licon.size] [rule licon.space]]
    set half_gate [expr {$frame(gate_length) / 2.0}]
    set eps 1e-6
    set problems {}

    foreach row {n p} {
        set gates [dict get $placed(gates) $row]
        set nodes {}
        foreach node $placed(nodes) {
            if {[dict get $node row] eq $row} {
                lappend nodes $node
            }
        }
        # walk each chain: node, gate, node ...
        set g 0
        set chain -1
        foreach node $nodes {
            if {[dict get $node chain] != $chain} {
                set chain [dict get $node chain]
                set previous_gate {}
            }
            set x [dict get $node x]
            if {$previous_gate ne ""} {
                set gap [expr {$x - $previous_gate}]
                if {[dict get $node contacted]} {
                    set space [expr {$gap - $half_pair - $half_gate}]
                    if {$space < [rule licon.gate_space] - $eps} {
                        lappend problems [format "%s contact on %s at %.3f is %.3f um from the gate on its left; licon.11 needs %.3f" \
                            $row [dict get $node net] $x $space [rule licon.gate_space]]
                    }
                }
            }
            if {$g < [llength $gates] && [dict get [lindex $gates $g] chain] == $chain} {
                set gate [lindex $gates $g]
                set gate_x [dict get $gate x]
                if {[dict get $node contacted]} {
                    set space [expr {$gate_x - $x - $half_pair - $half_gate}]
                    if {$space < [rule licon.gate_space] - $eps} {
                        lappend problems [format "%s contact on %s at %.3f is %.3f um from the gate (%s) on its right; licon.11 needs %.3f" \
                            $row [dict get $node net] $x $space [dict get $gate net] [rule licon.gate_space]]
                    }
                } elseif {$previous_gate ne ""} {
                    set space [expr {$gate_x - $previous_gate - 2.0 * $half_gate}]
                    if {$space < [rule poly.space] - $eps} {
                        lappend problems [format "%s gates around %s are %.3f um apart; poly.2 needs %.3f" \
                            $row [dict get $node net] $space [rule poly.space]]
                    }
                }
                set previous_gate $gate_x
                incr g
            }
        }
    }

    # diffusion breaks and cell edges
    foreach row {n p} {
        set strips {}
        foreach strip $placed(strips) {
            if {[lindex $strip 0] eq $row} {
                lappend strips [lrange $strip 1 2]
            }
        }
        set strips [lsort -real -index 0 $strips]
        for {set k 1} {$k < [llength $strips]} {incr k} {
            set space [expr {[lindex $strips $k 0] - [lindex $strips [expr {$k - 1}] 1]}]
            if {$space < [rule diff.space] - $eps} {
                lappend problems [format "%s diffusions at %.3f are %.3f um apart; diff/tap.3 needs %.3f" \
                    $row [lindex $strips $k 0] $space [rule diff.space]]
            }
        }
        if {$width > 0} {
            set edge [dict get $pitch edge]
            if {[lindex $strips 0 0] < $edge - $eps} {
                lappend problems [format "%s diffusion starts at %.3f, nearer the cell edge than %.3f (diff/tap.3 against a kit neighbour)" \
                    $row [lindex $strips 0 0] $edge]
            }
            if {[lindex $strips end 1] > $width - $edge + $eps} {
                lappend problems [format "%s diffusion ends at %.3f, and the cell of %.3f um needs it at %.3f at most" \
                    $row [lindex $strips end 1] $width [expr {$width - $edge}]]
            }
        }
    }

    # poly lines of the two rows
    set lines {}
    foreach row {n p} {
        foreach gate [dict get $placed(gates) $row] {
            dict set lines [dict get $gate line] [dict get $gate x]
        }
    }
    set xs [lsort -real [dict values $lines]]
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set space [expr {[lindex $xs $k] - [lindex $xs [expr {$k - 1}]] - 2.0 * $half_gate}]
        if {$space < [rule poly.space] - $eps} {
            lappend problems [format "poly lines at %.3f and %.3f are %.3f um apart; poly.2 needs %.3f" \
                [lindex $xs [expr {$k - 1}]] [lindex $xs $k] $space [rule poly.space]]
        }
    }

    # every line needs room in the pad row for a pad of its own net
    set line_net {}
    set line_joined {}
    foreach row {n p} {
        foreach gate [dict get $placed(gates) $row] {
            set line [dict get $gate line]
            dict set line_net $line [dict get $gate net]
            if {[dict exists $gate joined]} {
                dict set line_joined $line 1
            }
        }
    }
    dict for {line net} $line_net {
        if {[dict exists $line_joined $line]
                && [llength [lsearch -all -exact [dict values $line_net] $net]] < 2} {
            lappend problems "the $net line is marked joined, but no other line carries $net"
        }
    }
    set half_pad [pad_half]
    set clear [expr {$half_pad + [rule poly.space] + $half_gate}]
    set reach [expr {$half_pad - $half_gate}]
    dict for {line x} $lines {
        if {[dict exists $line_joined $line]} {
            continue
        }
        set net [dict get $line_net $line]
        set blocked {}
        dict for {other other_x} $lines {
            if {[dict get $line_net $other] ne $net} {
                lappend blocked [list [expr {$other_x - $clear}] [expr {$other_x + $clear}]]
            }
        }
        set edge [expr {[rule poly.space] / 2.0 + $half_pad}]
        set low [expr {$x - $reach}]
        set high [expr {$x + $reach}]
        if {$low < $edge} {set low $edge}
        if {$width > 0 && $high > $width - $edge} {set high [expr {$width - $edge}]}
        if {![window_free $low $high $blocked]} {
            lappend problems [format "the %s line at %.3f has no room for a pad between the lines beside it" \
                $net $x]
        }
    }

    if {[llength $problems] > 0} {
        error "place: [join $problems {; }]"
    }
}

# true when some point of [low, high] lies outside every open interval of blocked
proc emq::window_free {low high blocked} {
    if {$low > $high + 1e-9} {
        return 0
    }
    set points [list $low $high]
    foreach interval $blocked {
        lappend points {*}$interval
    }
    foreach point $points {
        if {$point < $low - 1e-9 || $point > $high + 1e-9} {
            continue
        }
        set free 1
        foreach interval $blocked {
            lassign $interval from to
            if {$point > $from + 1e-9 && $point < $to - 1e-9} {
                set free 0
                break
            }
        }
        if {$free} {
            return 1
        }
    }
    return 0
}

# x of the k-th contacted node on net in a row
proc emq::node_x {row net {k 0}} {
    variable placed
    set found {}
    foreach node $placed(nodes) {
        if {[dict get $node row] eq $row && [dict get $node net] eq $net && [dict get $node contacted]} {
            lappend found [dict get $node x]
        }
    }
    if {$k >= [llength $found]} {
        error "node_x: row $row has [llength $found] contacts on $net, no contact $k"
    }
    return [lindex $found $k]
}

# x of the k-th gate of net in a row
proc emq::gate_x {row net {k 0}} {
    variable placed
    set found {}
    foreach gate [dict get $placed(gates) $row] {
        if {[dict get $gate net] eq $net} {
            lappend found [dict get $gate x]
        }
    }
    if {$k >= [llength $found]} {
        error "gate_x: row $row has [llength $found] gates on $net, no gate $k"
    }
    return [lindex $found $k]
}

# paint the placed chains: diffusion, gates, contacts and rail ties
proc emq::draw_chains {} {
    variable placed
    foreach strip $placed(strips) {
        lassign $strip row x1 x2
        strip_span $row $x1 $x2
    }
    set done {}
    foreach row {n p} {
        foreach gate [dict get $placed(gates) $row] {
            set line [dict get $gate line]
            if {[dict get $gate shared]} {
                if {$line ni $done} {
                    column [dict get $gate x]
                    lappend done $line
                }
            } else {
                transistor $row [dict get $gate x]
            }
        }
    }
    foreach node $placed(nodes) {
        if {![dict get $node contacted]} {
            continue
        }
        set row [dict get $node row]
        set x [dict get $node x]
        contact $row $x
        if {($row eq "n" && [dict get $node net] eq "VGND")
                || ($row eq "p" && [dict get $node net] eq "VPWR")} {
            tie $row $x
        }
    }
}
