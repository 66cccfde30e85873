* pair, typed in the form that Magic extracts
.subckt pair A B VSS
X0 net1__a_10_0t0 A__t0 VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X1 B__t0 VSS VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
Rw0 A__n1 A__t0 12.5
Cw0 A__n1 B__t0 1e-15
Cw1 A__n1 VSS 4.5e-15
Cw2 A__t0 VSS 4.5f
Cw3 B__t0 VSS 9.0e-15
Cw4 net1__a_10_0t0 VSS 2e-15
Cw5 A__n1 A__t0 0.3e-15
.ends pair
