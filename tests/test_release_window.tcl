set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib spice.tcl]
source [file join $root bench lib figures.tcl]
source [file join $root bench lib step.tcl]

proc window_wave {path} {
    lassign [step::read_raw [case_file $path]] names points
    set columns [step::columns $names {time vreg rst_n}]
    return [lmap key {time vreg rst_n} {
        lmap point $points {lindex $point [dict get $columns $key]}
    }]
}

# LOWEST AT THE RELEASE
# rst_n crosses 0.6 V at 4.5 us, halfway from 1.10 to 1.16 V of vreg, so the window opens at
# 1.13 V and vreg only rises after it.
case release_window_lowest_at_release {
    set window [figures::release_window {0 2e-6 4e-6 5e-6 8e-6} {0 0.9 1.10 1.16 1.20} \
        {0 0 0 1.2 1.2} 0.6 1e-6]
    expect_near [dict get $window release] 4.5e-6 1e-12 "release"
    expect_near [dict get $window low] 1.13 1e-9 "lowest vreg"
    expect_near [dict get $window high] 1.20 1e-9 "highest vreg"
}

# LOWEST LATER
# The same release, with vreg rising to 1.25 V and then falling to 1.12 V, and the reverse order.
case release_window_lowest_later {
    set window [figures::release_window {0 4e-6 5e-6 8e-6 12e-6} {0 1.10 1.25 1.12 1.18} \
        {0 0 1.2 1.2 1.2} 0.6 1e-6]
    expect_near [dict get $window low] 1.12 1e-9 "lowest vreg"
    expect_near [dict get $window high] 1.25 1e-9 "highest vreg"
    set window [figures::release_window {0 4e-6 5e-6 8e-6 12e-6} {0 1.10 1.12 1.25 1.18} \
        {0 0 1.2 1.2 1.2} 0.6 1e-6]
    expect_near [dict get $window low] 1.11 1e-9 "lowest vreg at the release"
    expect_near [dict get $window high] 1.25 1e-9 "highest vreg"
}

# A dip while reset is asserted again still counts, because the window opens at the first release.
case release_window_second_release {
    set window [figures::release_window {0 4e-6 5e-6 6e-6 7e-6 8e-6} {0 1.16 1.16 1.05 1.17 1.18} \
        {0 0 1.2 0 1.2 1.2} 0.6 1e-6]
    expect_near [dict get $window release] 4.5e-6 1e-12
    expect_near [dict get $window low] 1.05 1e-9
}

# A release before the start time is left out.
case release_window_start {
    set window [figures::release_window {0 1e-6 2e-6 3e-6 4e-6 5e-6} {1.2 1.2 0.3 0.9 1.15 1.19} \
        {1.2 1.2 0 0 0 1.2} 0.6 1.5e-6]
    expect_near [dict get $window release] 4.5e-6 1e-12
    expect_near [dict get $window low] 1.17 1e-9
}

case release_window_raw {
    lassign [window_wave release_window.txt] times vreg levels
    set window [figures::release_window $times $vreg $levels 0.6 1e-6]
    expect_near [dict get $window low] 1.13 1e-9 "lowest vreg"
    expect_near [dict get $window high] 1.18 1e-9 "highest vreg"
}

# NO RELEASE AND GARBLED INPUT
case release_window_never_released {
    expect_error { figures::release_window {0 1e-6 2e-6} {0 1.2 1.2} {0 0.3 0.2} 0.6 0 }
}
case release_window_garbled {
    expect_error { figures::release_window {0 1e-6 2e-6} {0 1.2} {0 1.2 1.2} 0.6 0 }
    expect_error { figures::release_window {0 1e-6 2e-6} {0 1.2 x} {0 1.2 1.2} 0.6 0 }
    expect_error { figures::release_window {0 1e-6} {0 1.2} {0 1.2} "" 0 }
    expect_error { window_wave reset_twice.txt }
    expect_error { window_wave no_such_wave.txt }
}
