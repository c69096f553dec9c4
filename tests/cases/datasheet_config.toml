include = "cases/datasheet_limits.toml"

[[spec]]
name = "offset"
figure = "dc.offset_mv"
max = 5
unit = "mV"
about = "input offset, 30 samples"
samples = 30

[[fault]]
name = "open_tail"
patch = "faults/open_tail.patch"
fails = "spec:gain"

[[spec]]
name = "settle"
figure = "tran.settle_us"
max = 2
unit = "us"
