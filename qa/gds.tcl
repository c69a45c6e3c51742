# QA kit GDS reader: structure names, units, labels and pin shapes from the stream itself,
# because Magic snaps off-grid input to its own grid as it reads

namespace eval qa {
    # record types that the reader acts on
    variable gds_elements {8 boundary 9 path 10 sref 11 aref 12 text 21 node 45 box}
}

# 8-byte GDS real: sign, excess-64 base-16 exponent, 56-bit mantissa
proc qa::gds_real {bytes} {
    binary scan $bytes cu* octets
    set first [lindex $octets 0]
    set mantissa 0
    foreach octet [lrange $octets 1 end] {
        set mantissa [expr {$mantissa * 256 + $octet}]
    }
    set value [expr {$mantissa / pow(2, 56) * pow(16, ($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

proc qa::gds_string {body} {
    return [string trimright $body "\0"]
}

# Read PATH. KEEP lists the layer/datatype pairs whose shapes are kept; every text is
# kept. Returns a dict: metres (one database unit in metres) and structures, a dict of
# name to its kept elements, each a dict of kind, layer, datatype, xy, width (of a
# path) and text.
proc qa::gds_read {path {keep {}}} {
    variable gds_elements
    if {![file isfile $path]} {
        error "GDS $path does not exist"
    }
    if {[catch {open $path rb} channel]} {
        error "GDS $path cannot be opened: $channel"
    }
    set data [read $channel]
    close $channel

    set length [string length $data]
    set position 0
    set structures [dict create]
    set metres ""
    set current ""
    set element ""
    set ended 0
    while {$position < $length} {
        if {$position + 4 > $length} {
            error "GDS $path is garbled: a record header is cut off at byte $position"
        }
        binary scan $data "@${position}Sucu" size record
        if {$size < 4 || $size % 2 != 0 || $position + $size > $length} {
            error "GDS $path is garbled: a record of $size bytes at byte $position"
        }
        if {$position == 0 && $record != 0} {
            error "GDS $path is garbled: it does not start with a HEADER record"
        }
        set body [string range $data [expr {$position + 4}] [expr {$position + $size - 1}]]
        incr position $size

        switch -- $record {
            3 {
                if {[string length $body] != 16} {
                    error "GDS $path is garbled: UNITS record of [string length $body] bytes"
                }
                set metres [gds_real [string range $body 8 15]]
            }
            4 {
                set ended 1
                break
            }
            6 {
                set current [gds_string $body]
                dict set structures $current {}
            }
            7 {
                set current ""
            }
            13 {
                binary scan $body S layer
                dict set element layer $layer
            }
            14 - 22 - 46 {
                binary scan $body S datatype
                dict set element datatype $datatype
            }
            15 {
                binary scan $body I width
                dict set element width $width
            }
            16 {
                binary scan $body I* values
                dict set element xy $values
            }
            25 {
                dict set element text [gds_string $body]
            }
            17 {
                if {$current eq "" || ![dict exists $element kind]} {
                    error "GDS $path is garbled: an element ends outside a structure or before it begins"
                }
                set kind [dict get $element kind]
                set pair "[dict get $element layer]/[dict get $element datatype]"
                if {$kind eq "text" || $pair in $keep} {
                    dict lappend structures $current $element
                }
                set element ""
            }
            default {
                if {[dict exists $gds_elements $record]} {
                    set element [dict create kind [dict get $gds_elements $record] \
                        layer "" datatype "" xy {} width 0 text ""]
                }
            }
        }
    }
    if {!$ended} {
        error "GDS $path is garbled: it has no ENDLIB record"
    }
    if {$metres eq "" || $metres <= 0} {
        error "GDS $path is garbled: it has no UNITS record"
    }
    return [dict create metres $metres structures $structures]
}
