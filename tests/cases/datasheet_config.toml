# rows of a made-up run, each with its about text as table.md prints it

[[cell]]
name = "iref"
ports = "VDD VSS IOUT IBN1 IBP0 IBP1"
parasitics = "rc"

[[spec]]
name = "iout_typ"
about = "Output current at 3.3 V"
figure = "op.iout"
unit = "uA"
min = 0.95
max = 1.05

[[spec]]
name = "line_sensitivity"
about = "Line sensitivity from 2.7 to 3.6 V"
figure = "line.sensitivity"
unit = "%/V"
max = 3

[[spec]]
name = "startup_ramp"
about = "Start-up after a supply ramp"
figure = "startup.settle"
unit = "us"
max = 50

[[spec]]
name = "mismatch_sink"
about = "Mismatch of the sink output"
figure = "op.iout_sink"
max = 0.03
samples = 3
statistic = "sigma/mean"

[[spec]]
name = "mismatch_source"
about = "Mismatch of the source output"
figure = "op.iout_source"
max = 0.03
samples = 3
statistic = "sigma/mean"

[[spec]]
name = "area"
about = "Area of the reference"
figure = "iref.area_um2"
unit = "um2"
max = 10000
stretch = true
