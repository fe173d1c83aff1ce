include = "LIMITS"

[[bench]]
name = "sparam"
command = "tclsh benches/rf.tcl sparam"

[[spec]]
name = "coupler_loss"
figure = "coupler.insertion_loss_db"
max = 2.3
unit = "dB"
about = "stretch: coupler insertion loss at 60.5 GHz"
stretch = true
