* two rppd segments in series, typed in the form that Magic extracts
.subckt chain A B VSS
X0 A__t0 net_2_10 VSS rppd l=10u w=0.5u postsim=1
X1 net_2_10 VSS rppd l=10u w=0.5u postsim=1
Rw0 A A__t0 3.5
Rw1 B B__t0 3.5
Cw0 A__t0 VSS 10f
Cw1 B__t0 VSS 10f
Cw2 net_2_10 VSS 1f
Cw3 net_1_n0_12 VSS 2f
Cw4 net_2_n0_12 VSS 2f
Cw5 net_1_n0_12 net_2_n0_12 0.5f
Rfloat0 net_1_n0_12 0 1e15
Rfloat1 net_2_n0_12 0 1e15
.ends chain
