# ngspice runs for the command benches

namespace eval spice {}

# Write a deck, run ngspice in batch on one thread and return its printed figures.
proc spice::run {dir name text} {
    file mkdir $dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set init [file join $dir .spiceinit]
    if {![file exists $init]} {
        set handle [open $init w]
        puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
        close $handle
    }
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $deck: [spice::tail $output]"
    }
    foreach pattern {{\merror\M} {simulation interrupted} {doAnalyses: } {measure .* failed}} {
        if {[regexp -nocase -line "^.*$pattern.*$" $output line]} {
            error "ngspice reported '$line' in $log"
        }
    }
    return [spice::figures $output]
}

# Collect every 'name = number' line; a later line wins, as in signoff.
proc spice::figures {output} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]} {
            if {[string is double -strict $value]} {
                dict set values [string tolower $key] $value
            }
        }
    }
    return $values
}

# A figure that must be there.
proc spice::get {values key} {
    if {![dict exists $values $key]} {
        error "figure $key missing from the run"
    }
    return [dict get $values $key]
}

proc spice::tail {text} {
    set lines [split [string trim $text] \n]
    return [join [lrange $lines end-5 end] \n]
}

# The corner's header, text of $SIGNOFF_HEADER, and the cells, text of $SIGNOFF_NETLIST.
proc spice::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spice::header {} {
    return [spice::read_file $::env(SIGNOFF_HEADER)]
}

proc spice::netlist {} {
    return [spice::read_file $::env(SIGNOFF_NETLIST)]
}

# The same header on nominal models at 27 C, for the trim search.
proc spice::nominal_header {} {
    set text [spice::header]
    append text "\n.temp 27\n.param MC_MM_SWITCH=0\n"
    return $text
}
