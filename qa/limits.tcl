# QA kit limits: every figure a check judges by, read from the kit's and the platform's files

namespace eval qa {
    # the specification's figure for pin access
    variable access_points_required 2

    # Magic label layers and the mask or Magic layer that holds their shapes, by LEF
    # layer name; pwell has no mask of its own, so its shapes are Magic's pwell paint
    variable cut_map {
        mcon {li1 met1}
        via  {met1 met2}
        via2 {met2 met3}
        via3 {met3 met4}
        via4 {met4 met5}
    }
    variable layer_map {
        li1   {label locali mask LI}
        met1  {label metal1 mask MET1}
        met2  {label metal2 mask MET2}
        met3  {label metal3 mask MET3}
        met4  {label metal4 mask MET4}
        met5  {label metal5 mask MET5}
        nwell {label nwell mask NWELL}
        pwell {label pwell paint pwell}
    }
}

proc qa::kit_paths {} {
    foreach name {PDK_ROOT FLOW_HOME} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set pdk [file join $::env(PDK_ROOT) sky130A]
    set platform [file join $::env(FLOW_HOME) platforms sky130hd]
    set paths [dict create \
        tech_lef [file join $pdk libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef] \
        magic_tech [file join $pdk libs.tech magic sky130A.tech] \
        tracks [file join $platform make_tracks.tcl] \
        platform [file join $platform config.mk]]
    foreach {key variable} {tech_lef QA_TECH_LEF tracks QA_TRACKS} {
        if {[info exists ::env($variable)] && $::env($variable) ne ""} {
            dict set paths $key $::env($variable)
        }
    }
    return $paths
}

proc qa::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# make_tracks lines: layer to {x_offset x_pitch y_offset y_pitch} in nm
proc qa::read_tracks {path} {
    set tracks [dict create]
    foreach line [split [read_text $path "track file"] \n] {
        set line [string trim $line]
        if {![string match make_tracks* $line]} {
            continue
        }
        set words [lrange $line 1 end]
        set layer [lindex $words 0]
        set values [dict create]
        foreach {option value} [lrange $words 1 end] {
            if {$option ni {-x_offset -x_pitch -y_offset -y_pitch} || ![string is double -strict $value]} {
                error "track file $path: cannot read '$line'"
            }
            dict set values $option [nm $value]
        }
        if {[dict size $values] != 4} {
            error "track file $path: '$line' lacks an offset or pitch"
        }
        if {[dict get $values -x_pitch] <= 0 || [dict get $values -y_pitch] <= 0} {
            error "track file $path: '$line' has a pitch that is not positive"
        }
        dict set tracks $layer [list [dict get $values -x_offset] [dict get $values -x_pitch] \
            [dict get $values -y_offset] [dict get $values -y_pitch]]
    }
    foreach layer {li1 met1 met2} {
        if {![dict exists $tracks $layer]} {
            error "track file $path has no tracks for $layer"
        }
    }
    return $tracks
}

proc qa::read_place_site {path} {
    foreach line [split [read_text $path "platform configuration"] \n] {
        if {[regexp {^\s*export\s+PLACE_SITE\s*\??=\s*(\S+)} $line -> site]} {
            return $site
        }
    }
    error "platform configuration $path sets no PLACE_SITE"
}

# From the Magic technology file: the layer/datatype pairs of the pin shapes in its GDS
# output style (its *PIN layers), and those that its GDS input style takes the cell
# boundary from (the layers of the templayer with a boundary operation)
proc qa::read_gds_layers {path} {
    set pins {}
    set sources {}
    set calma [dict create]
    set section ""
    set style ""
    set styles 0
    set layer ""
    set layer_sources ""
    foreach line [split [read_text $path "Magic technology file"] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$section eq "" && $first in {cifoutput cifinput}} {
            set section $first
            set styles 0
            continue
        }
        if {$section eq ""} {
            continue
        }
        switch -- $first {
            end {set section ""}
            style {
                set style [lindex $words 1]
                incr styles
            }
            layer - templayer {
                set layer [lindex $words 1]
                set layer_sources [split [lindex $words 2] ,]
            }
            boundary {
                if {$section eq "cifinput" && $styles == 1} {
                    lappend sources {*}$layer_sources
                }
            }
            calma {
                if {$section eq "cifoutput" && $style eq "gdsii" && [string match *PIN $layer]} {
                    lappend pins "[lindex $words 1]/[lindex $words 2]"
                } elseif {$section eq "cifinput" && $styles == 1} {
                    foreach datatype [split [lindex $words 3] ,] {
                        dict lappend calma [lindex $words 1] "[lindex $words 2]/$datatype"
                    }
                }
            }
        }
    }
    if {[llength $pins] == 0} {
        error "Magic technology file $path gives no pin layers for GDS output"
    }
    set bounds {}
    foreach source $sources {
        if {[dict exists $calma $source]} {
            lappend bounds {*}[dict get $calma $source]
        }
    }
    if {[llength $bounds] == 0} {
        error "Magic technology file $path gives no boundary layer for GDS input"
    }
    return [list [lsort -unique $pins] [lsort -unique $bounds]]
}

# everything the checks judge by, as one dict
proc qa::read_limits {} {
    set paths [kit_paths]
    set tech [tech_lef [dict get $paths tech_lef]]
    set site [read_place_site [dict get $paths platform]]
    if {![dict exists $tech sites $site]} {
        error "the technology LEF has no SITE $site, the platform's PLACE_SITE"
    }
    lassign [read_gds_layers [dict get $paths magic_tech]] pin_pairs bound_pairs
    return [dict create paths $paths tech $tech site_name $site \
        site [dict get $tech sites $site] tracks [read_tracks [dict get $paths tracks]] \
        pin_pairs $pin_pairs bound_pairs $bound_pairs]
}
