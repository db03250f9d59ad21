# not_toml.toml  A parameter set cut off inside a table header
[cell]
name          = "sense_amp"
columns       = 2
column_pitch  = 3.36
height        = 5.95

[devices.MN1
w  = 1.5
