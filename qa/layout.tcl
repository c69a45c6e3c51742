# QA kit layout reader: a cell from the GDS that Magic has read, flattened, as plain
# rectangles in nanometres

namespace eval qa {
    variable scratch 0
    # Magic aliases that start a net on each LEF layer
    variable net_seed {li1 allli met1 allm1}
}

proc qa::magic_read_gds {path} {
    magic::snap internal
    magic::gds read $path
}

# nanometres per Magic internal unit, which the GDS reader may have changed
proc qa::magic_unit {} {
    set unit [expr {[magic::cif scale out] * 1000.0}]
    if {abs($unit - round($unit)) > 1e-3 || round($unit) < 1} {
        error "Magic's internal unit is $unit nm, not a whole number of nanometres"
    }
    return [expr {int(round($unit))}]
}

proc qa::to_nm {values unit} {
    return [lmap value $values {expr {int(round($value)) * $unit}}]
}

proc qa::scratch_name {} {
    variable scratch
    incr scratch
    return qa_scratch_$scratch
}

# save the loaded cell as a .mag in FOLDER and return the file's path
proc qa::magic_save {folder} {
    magic::select top cell
    set name [magic::cellname list self]
    set here [pwd]
    cd $folder
    magic::save $name
    cd $here
    return [file join $folder $name.mag]
}

# labels of a .mag file: {text layer rect port}, port 1 for a port label
proc qa::mag_labels {path unit} {
    set labels {}
    set section ""
    foreach line [split [read_text $path "Magic cell"] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {$section ne "labels"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            rlabel - flabel {
                if {[llength $words] < 8} {
                    error "Magic cell $path: cannot read label line '$line'"
                }
                set rect [to_nm [lrange $words 3 6] $unit]
                lappend labels [list [lindex $words end] [lindex $words 1] $rect 0]
            }
            port {
                if {[llength $labels] == 0} {
                    error "Magic cell $path: a port line before any label"
                }
                lset labels end 3 1
            }
        }
    }
    return $labels
}

# paint rectangles of one Magic type in a .mag file
proc qa::mag_paint {path type unit} {
    set rects {}
    set section ""
    foreach line [split [read_text $path "Magic cell"] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {$section eq $type && [lindex $line 0] eq "rect"} {
            lappend rects [to_nm [lrange $line 1 4] $unit]
        }
    }
    return $rects
}

# rectangles of one GDS output layer over the loaded cell, as Magic generates them
proc qa::magic_mask {layer folder unit} {
    magic::select top cell
    magic::feedback clear
    magic::cif see $layer
    set path [file join $folder feedback.txt]
    file delete $path
    magic::feedback save $path
    magic::feedback clear
    set rects {}
    if {![file exists $path]} {
        return $rects
    }
    set expect_add 0
    foreach line [split [read_text $path "feedback file"] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            box {
                if {[llength $words] != 5} {
                    error "feedback file for $layer: cannot read '$line'"
                }
                lappend rects [to_nm [lrange $words 1 4] $unit]
            }
        }
    }
    return $rects
}

# Load NAME from the GDS that Magic holds, with its boundary, its own labels (ports and
# plain labels, since Magic makes a plain label of a text that lies outside its pin
# shape), its flattened masks and pwell paint. Raises "qa-finding: ..." for a cell that
# cannot be judged (no boundary, no pin) and a plain error where Magic itself fails.
proc qa::magic_cell {name folder} {
    catch {magic::load $name -silent}
    magic::select top cell
    if {[magic::cellname list self] ne $name} {
        error "Magic could not load $name"
    }
    magic::snap internal
    set unit [magic_unit]

    set bbox ""
    catch {set bbox [magic::property FIXED_BBOX]}
    if {[llength $bbox] != 4} {
        error "qa-finding: $name has no boundary (prBoundary, Magic's FIXED_BBOX)"
    }
    set labels [mag_labels [magic_save $folder] $unit]
    if {[llength [lsearch -all -index 3 $labels 1]] == 0} {
        error "qa-finding: $name has no pin (no port label)"
    }

    set flat [scratch_name]
    magic::flatten $flat
    magic::load $flat
    set masks [dict create]
    foreach mask {LI MET1 MET2 MET3 MET4 MET5 NWELL} {
        dict set masks $mask [magic_mask $mask $folder $unit]
    }
    set paint [dict create pwell [mag_paint [magic_save $folder] pwell $unit]]

    return [dict create name $name unit $unit boundary [to_nm $bbox $unit] \
        labels $labels masks $masks paint $paint blockers {}]
}

# Masks of LAYERS left when the net of PIN is taken out, the net being started from the
# pin's labels on li1 and met1. Each call flattens the cell afresh, because Magic cannot
# undo the deletion here.
proc qa::magic_other_nets {cell pin layers folder} {
    variable net_seed
    variable layer_map
    set name [dict get $cell name]
    set unit [dict get $cell unit]
    set seeds [dict create]
    foreach layer {li1 met1} {
        dict set seeds [dict get $layer_map $layer label] [dict get $net_seed $layer]
    }

    magic::load $name
    set flat [scratch_name]
    magic::flatten $flat
    magic::load $flat
    magic::snap internal
    foreach label [dict get $cell labels] {
        lassign $label text type rect
        if {$text ne $pin || ![dict exists $seeds $type]} {
            continue
        }
        lassign $rect x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2 / $unit}]
        set y [expr {($y1 + $y2) / 2 / $unit}]
        magic::box values $x $y $x $y
        magic::select clear
        magic::select net [dict get $seeds $type]
        magic::select pick
    }
    set left [dict create]
    foreach layer $layers {
        dict set left $layer [magic_mask $layer $folder $unit]
    }
    magic::load $name
    magic::cellname delete $flat
    return $left
}
