set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc datasheet.tcl]

proc datasheet_case {name} {
    spice::read_file [case_file $name]
}

# READING
case datasheet_csv_quoted_field {
    set fields [datasheet::csv_fields {mismatch_sigma,"ss_cold vdd=1.4, sigma of 30 samples",8.2,mV,schematic}]
    expect {[llength $fields] == 5} "five fields"
    expect {[lindex $fields 1] eq "ss_cold vdd=1.4, sigma of 30 samples"}
    expect_error { datasheet::csv_fields {row,"unterminated,1,mV} }
}

case datasheet_values_by_row {
    set values [datasheet::read_values [datasheet_case datasheet_values.csv]]
    expect {[llength [dict get $values gain]] == 3} "three gain values"
    expect {[lindex [dict get $values offset] 2] eq {{ss_cold, sample 3} 1.9}}
    expect_error { datasheet::read_values "gain,tt,47,dB,schematic" }
    expect_error { datasheet::read_values "row,where,value,unit,netlist\ngain,tt,fast,dB,schematic" }
}

case datasheet_table_by_words {
    set table [datasheet::read_table [datasheet_case datasheet_table.md]]
    expect {[dict get $table "open-loop gain" least] == 41.5}
    expect {[dict get $table "open-loop gain" greatest] == 52}
    expect {[dict get $table settle status] eq "missed on the schematic"}
    expect_error { datasheet::read_table "| Row | Limit |\n| gain | 40 | 41 |" }
    expect_error { datasheet::read_table "" }
}

case datasheet_rows_with_included_limits {
    set rows [datasheet::spec_rows [case_file datasheet_config.toml]]
    expect {[lmap row $rows {dict get $row name}] eq {gain offset settle}} "rows in order, the included first"
    expect {[dict get [lindex $rows 0] about] eq "open-loop gain"}
    expect {![dict exists [lindex $rows 2] about]} "settle has no words"
    expect_error { datasheet::spec_rows [case_file datasheet_missing.toml] }
}

# FIGURES
case datasheet_typical_is_the_tt_value {
    expect_near [datasheet::typical {{ss_cold 41.5} {tt 47.0} {ff_hot 52.0}}] 47.0 1e-9 "middle"
    expect_near [datasheet::typical {{tt 47.0} {ff_hot 52.0} {ss_cold 41.5}}] 47.0 1e-9 "first"
    expect_near [datasheet::typical {{{tt prf_dbm=-10} 1.185} {{ss_cold prf_dbm=-10} 1.206}}] 1.185 1e-9 "with a setting"
    expect {[datasheet::typical {{ss_cold 8.2}}] eq {}} "no typical corner"
    expect_error { datasheet::typical {{tt 1} {tt 2}} }
}

case datasheet_typical_of_samples_is_the_mean {
    expect_near [datasheet::typical {{{ss_cold sample 1} 1.0} {{ss_cold sample 2} 3.0} {{ss_cold sample 3} 2.0}}] 2.0 1e-9 "mean"
    expect_near [datasheet::typical {{{ss_cold sample 1} 4.0} {{ss_cold sample 2} 0.0}}] 2.0 1e-9 "mean of two"
}

case datasheet_numbers_and_verdicts {
    expect {[datasheet::number 1.166164] eq "1.166"}
    expect {[datasheet::number -0.03500000000000725] eq "-0.035"}
    expect {[datasheet::number {}] eq "-"}
    expect_error { datasheet::number fast }
    expect {[datasheet::verdict "met on the schematic"] eq "met"}
    expect {[datasheet::verdict "missed on the schematic (stretch)"] eq "missed (stretch)"}
    expect {[datasheet::verdict "missed"] eq "missed"}
    expect {[datasheet::verdict "not measured"] eq "no value"}
    expect_error { datasheet::verdict "waived" }
}

case datasheet_lines_from_a_run {
    set rows [datasheet::spec_rows [case_file datasheet_config.toml]]
    set table [datasheet::read_table [datasheet_case datasheet_table.md]]
    set values [datasheet::read_values [datasheet_case datasheet_values.csv]]
    set lines [datasheet::lines limiter $rows $table $values]
    expect {[lindex $lines 0] eq "| gain | open-loop gain | at least 40 | 41.5 | 47 | 52 | dB | extracted, limiter alone | met |"} [lindex $lines 0]
    expect {[lindex $lines 1] eq "| offset | input offset, 30 samples | at most 5 | 1 | 2 | 3.1 | mV | extracted, limiter alone | met |"} [lindex $lines 1]
    expect {[lindex $lines 2] eq "| settle | settle | at most 2 | 0.8 | 0.8 | 2.4 | us | extracted, limiter alone | missed |"} [lindex $lines 2]
    expect_error { datasheet::lines limiter $rows [dict remove $table settle] $values }
}
