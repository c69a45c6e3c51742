# emq characteriser: corners from the specification's [[corner]] tables

namespace eval char {}

# Reads every [[corner]] table of a TOML file into a dict by name, each a dict of
# process, vdd, temp and lib. Only the lines of corner tables are read; any line there
# that is not a key and a string, number or list of strings stops the reader.
proc char::read_corners {path} {
    if {![file readable $path]} {
        error "no specification at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set corners {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number: '$line' is not a key and a value"
        }
        regsub {\s+#.*$} $value "" value
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            dict set current $key $text
        } elseif {[string is double -strict $value]} {
            dict set current $key $value
        } elseif {[regexp {^\[\s*(("[^"]*"\s*,?\s*)*)\]$} $value -> items]} {
            dict set current $key [regexp -all -inline {[^",\s][^"]*} $items]
        } else {
            error "$path line $number: the value of $key, '$value', is not a string, number or list"
        }
    }
    if {$inside} {
        lappend corners $current
    }

    set named {}
    foreach corner $corners {
        foreach key {name process vdd temp lib} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        dict set named [dict get $corner name] $corner
    }
    return $named
}

proc char::corner {path name} {
    set corners [read_corners $path]
    if {![dict exists $corners $name]} {
        error "$path has no corner named $name (it has [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}
