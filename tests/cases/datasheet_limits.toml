kind = "analog"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 40
about = "open-loop gain"

[[bench]]
name = "ac"
deck = "bench/ac.sp"
