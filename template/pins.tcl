# emq pins: signal labels on li, rails and well labels

namespace eval emq {
    variable port_index 0
    variable port_order {}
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
    box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make [port_number $name]
    magic::port class $class
    magic::port use $use
    if {$shape ne ""} {
        magic::port shape $shape
    }
}

# Signal pin: a label on the li shape that holds (x, y). A pin net in several pieces,
# joined through met1 or poly, takes one label on every li and met1 piece, because
# Magic writes every piece into the LEF pin.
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
    set half [expr {$frame(rail_m1) / 2.0}]
    foreach {net class} {VGND ground VPWR power} first {0 1} {
        for {set k $first} {$k <= $rows} {incr k 2} {
            set rail [expr {$k * $frame(height)}]
            label_port $net metal1 0 [expr {$rail - $half}] $width [expr {$rail + $half}] inout $class abutment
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
