set npn_copy_script [file normalize [file join [file dirname [info script]] .. model npn_copy.tcl]]

proc npn_copy_of {source} {
    global npn_copy_script
    set out [file join /tmp junco-wake-tests [pid] junco_npn_dc.spice]
    exec tclsh $npn_copy_script $source $out
    set handle [open $out]
    set text [read $handle]
    close $handle
    file delete $out
    return $text
}

# A made-up model file in the kit's layout, with another device around the npn.
proc npn_kit_file {} {
    set path [file join /tmp junco-wake-tests [pid] models_bjt.spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle ".subckt  sky130_fd_pr__npn_05v5_W1p00L1p00 c b e s mult=1
.param  dkisnpn1x1 = 8.7913e-01
Qsky130_fd_pr__npn_05v5_W1p00L1p00 c b e s sky130_fd_pr__npn_05v5_W1p00L1p00_model
.model sky130_fd_pr__npn_05v5_W1p00L1p00_model npn level = 1
+ cjc = '1.73302e-014*sw_func_pw_dnw_cj'
+ cje = '5.4899e-015*sw_func_nsd_pw_cj'
+ cjs = '3.03477e-014*sw_func_dnw_sub_cj'
+ is = '4.5584e-018*dkisnpn1x1*var_is'
.ends sky130_fd_pr__npn_05v5_W1p00L1p00

.subckt  sky130_fd_pr__npn_11v0_W1p00L1p00 c b e s mult=1
+ cjc = '1e-14'
.ends sky130_fd_pr__npn_11v0_W1p00L1p00"
    close $handle
    return $path
}

case npn_copy_drops_the_capacitances {
    set text [npn_copy_of [npn_kit_file]]
    expect {[regexp -line {^\.subckt  junco_npn_dc c b e s mult=1$} $text]} "renamed subcircuit"
    expect {[regexp -line {^Qjunco_npn_dc c b e s junco_npn_dc_model$} $text]} "renamed device"
    foreach parameter {cjc cje cjs} {
        expect {[regexp -line "^\\+ $parameter = 0$" $text]} "$parameter at zero"
    }
    expect {[regexp -line {^\+ is = '4.5584e-018\*dkisnpn1x1\*var_is'$} $text]} "DC parameters kept"
    expect {![regexp -line {^[^*].*sky130_fd_pr__npn_05v5} $text]} "the kit's name only in the comment"
    expect {[string first npn_11v0 $text] < 0} "other devices left out"
}

case npn_copy_refuses_a_file_without_the_npn {
    set path [file join /tmp junco-wake-tests [pid] empty.spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "* nothing"
    close $handle
    expect_error { npn_copy_of $path }
}
