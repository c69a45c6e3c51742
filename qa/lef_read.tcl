# QA kit LEF reader: technology LEF (grid, sites, layers, vias) and cell LEF (macros, pins)

namespace eval qa {}

# words of a LEF file, with every ';' a word of its own and a quoted string one word
proc qa::lef_words {path} {
    if {![file isfile $path]} {
        error "LEF $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set words {}
    foreach line [split $text \n] {
        if {[string first "\"" $line] < 0} {
            regsub {#.*} $line "" line
            lappend words {*}[regexp -all -inline {[^\s;]+|;} $line]
            continue
        }
        set word ""
        set quoted 0
        foreach char [split $line ""] {
            if {$quoted} {
                append word $char
                if {$char eq "\""} {
                    lappend words $word
                    set word ""
                    set quoted 0
                }
            } elseif {$char eq "#"} {
                break
            } elseif {$char eq "\""} {
                set word $char
                set quoted 1
            } elseif {[string is space $char] || $char eq ";"} {
                if {$word ne ""} {
                    lappend words $word
                    set word ""
                }
                if {$char eq ";"} {
                    lappend words ";"
                }
            } else {
                append word $char
            }
        }
        if {$quoted} {
            error "LEF $path: a quoted string runs past the end of a line"
        }
        if {$word ne ""} {
            lappend words $word
        }
    }
    return $words
}

namespace eval qa {
    # blocks that end with END and their name, and blocks that end with END alone,
    # by the block they sit in
    variable lef_named {
        top {MACRO SITE LAYER VIA VIARULE NONDEFAULTRULE}
        MACRO {PIN}
        NONDEFAULTRULE {LAYER VIA}
    }
    variable lef_unnamed {
        top {UNITS PROPERTYDEFINITIONS SPACING}
        MACRO {OBS}
        PIN {PORT}
    }
}

# Parse words into a block: a dict of kind, name, flags (words between the name and the
# first statement, such as DEFAULT), statements (lists of words) and blocks.
proc qa::lef_parse {path} {
    set words [lef_words $path]
    set index 0
    set top [lef_block $path $words index top "" ""]
    return $top
}

proc qa::lef_block {path words index_name kind name end} {
    variable lef_named
    variable lef_unnamed
    upvar 1 $index_name index
    set statements {}
    set blocks {}
    set flags {}
    set count [llength $words]

    # flags after a block's name, such as VIA L1M1_PR DEFAULT
    if {$kind in {VIA VIARULE}} {
        while {$index < $count && [lindex $words $index] in {DEFAULT GENERATE}} {
            lappend flags [lindex $words $index]
            incr index
        }
    }

    while {$index < $count} {
        set word [lindex $words $index]
        if {$word eq "END"} {
            if {$kind eq "top"} {
                incr index 2
                continue
            }
            incr index
            if {$end ne ""} {
                if {[lindex $words $index] ne $end} {
                    error "LEF $path: $kind $name ends with 'END [lindex $words $index]'"
                }
                incr index
            }
            return [dict create kind $kind name $name flags $flags statements $statements blocks $blocks]
        }
        if {[dict exists $lef_named $kind] && $word in [dict get $lef_named $kind]} {
            set inner [lindex $words [expr {$index + 1}]]
            if {$inner eq "" || $inner eq ";"} {
                error "LEF $path: $word without a name"
            }
            incr index 2
            lappend blocks [lef_block $path $words index $word $inner $inner]
            continue
        }
        if {$word eq "BEGINEXT"} {
            while {$index < $count && [lindex $words $index] ne "ENDEXT"} {
                incr index
            }
            incr index
            continue
        }
        if {[dict exists $lef_unnamed $kind] && $word in [dict get $lef_unnamed $kind]} {
            incr index
            set closing [expr {$word in {PORT OBS} ? "" : $word}]
            lappend blocks [lef_block $path $words index $word "" $closing]
            continue
        }

        # a statement runs to its ';'
        set statement {}
        while {$index < $count && [lindex $words $index] ne ";"} {
            lappend statement [lindex $words $index]
            incr index
        }
        if {$index >= $count} {
            error "LEF $path: statement '[join $statement]' has no ';'"
        }
        incr index
        lappend statements $statement
    }
    if {$kind ne "top"} {
        error "LEF $path: $kind $name has no END"
    }
    return [dict create kind top name "" flags {} statements $statements blocks $blocks]
}

# statements of BLOCK that start with WORD
proc qa::lef_find {block word} {
    set found {}
    foreach statement [dict get $block statements] {
        if {[lindex $statement 0] eq $word} {
            lappend found $statement
        }
    }
    return $found
}

proc qa::lef_blocks {block kind} {
    set found {}
    foreach inner [dict get $block blocks] {
        if {[dict get $inner kind] eq $kind} {
            lappend found $inner
        }
    }
    return $found
}

proc qa::lef_number {path what value} {
    if {![string is double -strict $value]} {
        error "LEF $path: $what '$value' is not a number"
    }
    return $value
}

# Technology LEF: the manufacturing grid, the sites, the routing layers' spacing and the
# default vias, all in nanometres. Spacing is a list of {width spacing} rows, the
# parallel-run-length 0 column of a SPACINGTABLE or a plain SPACING.
proc qa::tech_lef {path} {
    set top [lef_parse $path]

    set grid [lef_find $top MANUFACTURINGGRID]
    if {[llength $grid] != 1} {
        error "technology LEF $path: [llength $grid] MANUFACTURINGGRID statements, expected one"
    }
    set tech [dict create grid [nm [lef_number $path MANUFACTURINGGRID [lindex $grid 0 1]]] \
        sites {} layers {} vias {}]

    foreach site [lef_blocks $top SITE] {
        set size [lindex [lef_find $site SIZE] 0]
        if {[llength $size] != 4 || [lindex $size 2] ne "BY"} {
            error "technology LEF $path: SITE [dict get $site name] has no SIZE w BY h"
        }
        dict set tech sites [dict get $site name] [list \
            [nm [lef_number $path SIZE [lindex $size 1]]] [nm [lef_number $path SIZE [lindex $size 3]]]]
    }

    foreach layer [lef_blocks $top LAYER] {
        set type [lindex [lef_find $layer TYPE] 0 1]
        if {$type ne "ROUTING"} {
            continue
        }
        set rows {}
        foreach statement [lef_find $layer SPACING] {
            if {[llength $statement] == 2} {
                lappend rows [list 0 [nm [lef_number $path SPACING [lindex $statement 1]]]]
            }
        }
        foreach statement [lef_find $layer SPACINGTABLE] {
            if {[lindex $statement 1] ne "PARALLELRUNLENGTH"} {
                continue
            }
            set at [lsearch -exact $statement WIDTH]
            set lengths [expr {$at - 2}]
            while {$at >= 0 && $at < [llength $statement]} {
                set width [lindex $statement [expr {$at + 1}]]
                set spacing [lindex $statement [expr {$at + 2}]]
                lappend rows [list [nm [lef_number $path WIDTH $width]] [nm [lef_number $path SPACING $spacing]]]
                incr at [expr {2 + $lengths}]
                if {[lindex $statement $at] ne "WIDTH"} {
                    break
                }
            }
        }
        if {[llength $rows] == 0} {
            error "technology LEF $path: routing layer [dict get $layer name] has no spacing"
        }
        dict set tech layers [dict get $layer name] [lsort -integer -index 0 $rows]
    }

    foreach via [lef_blocks $top VIA] {
        if {"DEFAULT" ni [dict get $via flags]} {
            continue
        }
        set shapes {}
        set current ""
        foreach statement [dict get $via statements] {
            switch -- [lindex $statement 0] {
                LAYER {set current [lindex $statement 1]}
                RECT {
                    if {$current eq "" || [llength $statement] != 5} {
                        error "technology LEF $path: VIA [dict get $via name] has a RECT with no layer or not four numbers"
                    }
                    dict set shapes $current [lmap value [lrange $statement 1 4] {nm [lef_number $path RECT $value]}]
                }
            }
        }
        dict set tech vias [dict get $via name] $shapes
    }
    return $tech
}

# spacing that LAYER needs between two shapes, the wider being WIDTH nm across
proc qa::spacing {tech layer width} {
    if {![dict exists $tech layers $layer]} {
        error "the technology LEF gives no spacing for $layer"
    }
    set spacing ""
    foreach row [dict get $tech layers $layer] {
        lassign $row least value
        if {$width >= $least} {
            set spacing $value
        }
    }
    if {$spacing eq ""} {
        error "the technology LEF gives no spacing for $layer at $width nm"
    }
    return $spacing
}

# The default vias from LOWER to UPPER through CUT, as a list of {name lower upper}
# rectangles about the via's centre, in the technology LEF's order.
proc qa::vias_between {tech lower cut upper} {
    set found {}
    dict for {name shapes} [dict get $tech vias] {
        if {[lsort [dict keys $shapes]] eq [lsort [list $lower $cut $upper]]} {
            lappend found [list $name [dict get $shapes $lower] [dict get $shapes $upper]]
        }
    }
    if {[llength $found] == 0} {
        error "the technology LEF has no default via from $lower to $upper through $cut"
    }
    return $found
}

# Cell LEF files: each macro's size and pins, as a dict of macro name to a dict of size
# {w h} in nm and pins, a dict of pin name to {use shapes}, shapes being {layer kind
# numbers} with kind RECT or POLYGON and numbers in nm.
proc qa::cell_lefs {paths} {
    set macros [dict create]
    foreach path $paths {
        set top [lef_parse $path]
        foreach macro [lef_blocks $top MACRO] {
            set size [lindex [lef_find $macro SIZE] 0]
            set dimensions {}
            if {[llength $size] == 4} {
                set dimensions [list [nm [lef_number $path SIZE [lindex $size 1]]] \
                    [nm [lef_number $path SIZE [lindex $size 3]]]]
            }
            set pins [dict create]
            foreach pin [lef_blocks $macro PIN] {
                set use [lindex [lef_find $pin USE] 0 1]
                set shapes {}
                foreach port [lef_blocks $pin PORT] {
                    set layer ""
                    foreach statement [dict get $port statements] {
                        set word [lindex $statement 0]
                        if {$word eq "LAYER"} {
                            set layer [lindex $statement 1]
                        } elseif {$word in {RECT POLYGON}} {
                            set numbers [lmap value [lrange $statement 1 end] {nm [lef_number $path $word $value]}]
                            lappend shapes [list $layer $word $numbers]
                        }
                    }
                }
                dict set pins [dict get $pin name] [list $use $shapes]
            }
            dict set macros [dict get $macro name] [dict create size $dimensions pins $pins source $path]
        }
    }
    return $macros
}
