# emq pins: signal labels on li, rails and well labels

namespace eval emq {
    variable port_index 0
    variable port_order {}
    # signal labels placed so far: {name layer x1 y1 x2 y2 class}, in um
    variable pin_labels {}
    variable cell_name ""
    # the GDS layer that Magic generates for each label layer
    variable label_masks {locali LI metal1 MET1 metal2 MET2 metal3 MET3}
}

# port numbers follow the schematic's port order
proc emq::port_order {names} {
    variable port_order
    set port_order $names
}

proc emq::port_number {name} {
    variable port_order
    set index [lsearch -exact $port_order $name]
    if {$index < 0} {
        error "port '$name' is not in the port order '$port_order'"
    }
    return [expr {$index + 1}]
}

proc emq::label_port {name layer x1 y1 x2 y2 class use {shape ""}} {
    variable pin_labels
    box $x1 $y1 $x2 $y2
    if {$use eq "signal"} {
        settle_label $layer $name
        lassign [magic::box values] bx1 by1 bx2 by2
        lappend pin_labels [list $name $layer [expr {$bx1 / 200.0}] [expr {$by1 / 200.0}] \
            [expr {$bx2 / 200.0}] [expr {$by2 / 200.0}] $class]
    }
    magic::label $name c $layer
    magic::port make [port_number $name]
    magic::port class $class
    magic::port use $use
    if {$shape ne ""} {
        magic::port shape $shape
    }
}

# scratch files of the cell being built, apart from those of cells built beside it
proc emq::piece_folder {} {
    variable build_dir
    variable cell_name
    set folder [file join $build_dir pieces $cell_name]
    file mkdir $folder
    return $folder
}

# A signal label must lie wholly on its own layer's paint, contacts left out, or Magic
# cuts it back to the part that does, or moves it onto the contact, and puts the GDS
# text in the middle of what is left, which can fall off the 5 nm grid. A label box
# that reaches past that paint is moved onto the largest and then nearest rectangle of
# it within the shape under the box's centre, and cut to that rectangle where it is
# narrower, by an even number of internal units.
proc emq::settle_label {layer name} {
    variable label_masks
    lassign [magic::box values] x1 y1 x2 y2
    set unit [qa::magic_unit]
    set square [qa::to_nm [list $x1 $y1 $x2 $y2] $unit]
    set folder [piece_folder]

    # the layer's own paint, and the shapes of its GDS layer
    magic::select top cell
    magic::select area $layer
    magic::select save [file join $folder paint]
    magic::select clear
    set paint [qa::mag_paint [file join $folder paint.mag] $layer $unit]
    set shapes [qa::magic_mask [dict get $label_masks $layer] $folder $unit]
    magic::box values $x1 $y1 $x2 $y2
    if {[qa::covered $square $paint]} {
        return
    }

    lassign $square sx1 sy1 sx2 sy2
    set side_x [expr {$sx2 - $sx1}]
    set side_y [expr {$sy2 - $sy1}]
    set centre [list [expr {($sx1 + $sx2) / 2}] [expr {($sy1 + $sy2) / 2}]]
    set shape {}
    foreach component [qa::components $shapes] {
        foreach piece $component {
            if {[qa::rects_meet $piece [concat $centre $centre]]} {
                set shape $component
            }
        }
    }
    set best ""
    foreach piece $paint {
        if {![qa::covered $piece $shape]} {
            continue
        }
        lassign $piece px1 py1 px2 py2
        set width [expr {min($side_x, ($px2 - $px1) / (2 * $unit) * 2 * $unit)}]
        set height [expr {min($side_y, ($py2 - $py1) / (2 * $unit) * 2 * $unit)}]
        if {$width <= 0 || $height <= 0} {
            continue
        }
        set nx [expr {min(max($sx1, $px1), $px2 - $width)}]
        set ny [expr {min(max($sy1, $py1), $py2 - $height)}]
        set distance [expr {abs($nx - $sx1) + abs($ny - $sy1)}]
        set area [expr {$width * $height}]
        if {$best eq "" || $area > [lindex $best 0]
                || ($area == [lindex $best 0] && $distance < [lindex $best 1])} {
            set best [list $area $distance $nx $ny $width $height]
        }
    }
    if {$best eq ""} {
        error [format "pin %s: no %s under its label at (%.3f, %.3f) um" \
            $name $layer [expr {$sx1 / 1000.0}] [expr {$sy1 / 1000.0}]]
    }
    lassign $best - - nx ny width height
    magic::box values [expr {$nx / $unit}] [expr {$ny / $unit}] \
        [expr {($nx + $width) / $unit}] [expr {($ny + $height) / $unit}]
}

# Signal pin: a label on the li shape that holds (x, y). The net's other pieces get
# their labels from label_pieces.
proc emq::pin {name x y0 class {layer locali}} {
    set half [expr {[rule li.width] / 2.0}]
    label_port $name $layer [expr {$x - $half}] [expr {$y0 - $half}] \
        [expr {$x + $half}] [expr {$y0 + $half}] $class signal
}

proc emq::pin_m1 {name x y0 class} {
    pin $name $x $y0 $class metal1
}

# rails on met1, VGND and VPWR in turn up a cell ROWS high, wells as the kit labels them
proc emq::power_pins {{rows 1}} {
    variable frame
    variable width
    # Magic writes the li rail into the rail's LEF pin, so it takes a label too, and
    # every LEF pin shape then lies on a labelled shape
    set half [expr {$frame(rail_m1) / 2.0}]
    set half_li [expr {$frame(rail_li) / 2.0}]
    foreach {net class} {VGND ground VPWR power} first {0 1} {
        for {set k $first} {$k <= $rows} {incr k 2} {
            set rail [expr {$k * $frame(height)}]
            label_port $net metal1 0 [expr {$rail - $half}] $width [expr {$rail + $half}] inout $class abutment
            paint locali 0 [expr {$rail - $half_li}] $width [expr {$rail + $half_li}]
            label_port $net locali 0 [expr {$rail - $half_li}] $width [expr {$rail + $half_li}] inout $class abutment
        }
    }

    # The well labels need their well under them in the cell itself; a compound cell's
    # top cell has none, since its wells are the tiles'.
    set x [track 0]
    set reach [expr {[rule mcon.size] / 2.0}]
    set top $frame(height)
    paint nwell [expr {$x - $reach}] [expr {$top - $reach}] [expr {$x + $reach}] [expr {$top + $reach}]
    label_port VPB nwell [expr {$x - $reach}] [expr {$top - $reach}] [expr {$x + $reach}] [expr {$top + $reach}] inout power
    paint pwell [expr {$x - $reach}] -$reach [expr {$x + $reach}] $reach
    label_port VNB pwell [expr {$x - $reach}] -$reach [expr {$x + $reach}] $reach inout ground
}

# Label every li, met1, met2 and met3 piece of each signal pin's net that has no label
# of its own, because Magic writes every piece of the net into the LEF pin and a LEF
# pin shape must lie on a labelled shape. The pieces are found as the QA kit finds
# them, from the GDS layers that Magic generates, with each net taken out in turn.
proc emq::label_pieces {name} {
    variable pin_labels
    set folder [piece_folder]
    set unit [qa::magic_unit]
    magic::select top cell
    set layers {LI locali li.width MET1 metal1 m1.width MET2 metal2 m2.width MET3 metal3 m3.width}
    set masks [dict create]
    foreach {mask layer width} $layers {
        dict set masks $mask [qa::magic_mask $mask $folder $unit]
    }
    set labels {}
    set class [dict create]
    foreach label $pin_labels {
        lassign $label net layer x1 y1 x2 y2 pin_class
        lappend labels [list $net $layer [lmap value [list $x1 $y1 $x2 $y2] {qa::nm $value}] 1]
        dict set class $net $pin_class
    }
    set cell [dict create name $name unit $unit labels $labels]
    set compound [expr {[llength [magic::cellname list children $name]] > 0}]

    set added 0
    foreach net [lsort -unique [lmap label $labels {lindex $label 0}]] {
        set others [qa::magic_other_nets $cell $net [dict keys $masks] $folder]
        foreach {mask layer width} $layers {
            set side [rule $width]
            set other [dict get $others $mask]
            foreach component [qa::components [dict get $masks $mask]] {
                if {[emq::piece_labelled $component $other $labels $net $layer]} {
                    continue
                }
                emq::label_piece $net $layer $component $side [dict get $class $net] $compound
                incr added
            }
        }
    }
    magic::select top cell
    puts "emq: $name pin pieces labelled: $added"
}

# a piece needs no label when another net holds it or a label of NET already sits on it
proc emq::piece_labelled {component other labels net layer} {
    foreach piece $component {
        foreach rect $other {
            lassign $piece ax1 ay1 ax2 ay2
            lassign $rect bx1 by1 bx2 by2
            if {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)} {
                return 1
            }
        }
    }
    foreach label $labels {
        lassign $label text type rect
        if {$text ne $net || $type ne $layer} {
            continue
        }
        foreach piece $component {
            if {[qa::rects_meet $piece $rect]} {
                return 1
            }
        }
    }
    return 0
}

# A label square of SIDE um in the first rectangle of the piece that holds one clear of
# contacts. A compound cell's pieces lie in its tiles, so the square is painted in the
# top cell under its label, as the top cell's pins are.
proc emq::label_piece {net layer component side class compound} {
    foreach piece [lsort -integer -index 1 [lsort -integer -index 0 $component]] {
        lassign [lmap value $piece {expr {$value / 1000.0}}] x1 y1 x2 y2
        if {$x2 - $x1 < $side - 1e-6 || $y2 - $y1 < $side - 1e-6} {
            continue
        }
        if {$compound} {
            paint $layer $x1 $y1 [expr {$x1 + $side}] [expr {$y1 + $side}]
        }
        if {[catch {label_port $net $layer $x1 $y1 [expr {$x1 + $side}] [expr {$y1 + $side}] $class signal}]} {
            continue
        }
        return
    }
    error "pin $net: a $layer piece of its net has no room for a label"
}
