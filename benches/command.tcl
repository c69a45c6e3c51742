# emq benches: what the commands that signoff runs at each corner share

namespace eval bench {}

proc bench::read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; signoff runs this bench"
    }
    return $env($name)
}

# signoff's run folder, with the kit's ngspice settings
proc bench::enter_folder {} {
    set folder [environment SIGNOFF_DIR]
    cd $folder
    file copy -force [file join [environment PDK_ROOT] sky130A libs.tech combined spinit] .spiceinit
    return $folder
}
