* two rppd segments in series, klayout-pex 2.5D
.SUBCKT chain A B VSS
X$1 A \$I1 VSS rppd w=5e-07 l=1e-05 ps=0 b=0 m=1
X$2 \$I1 B VSS rppd w=5e-07 l=1e-05 ps=0 b=0 m=1
Cext_1 A VSS 10f
Cext_2 B VSS 10f
Cext_3 \$I1 VSS 3f
.ENDS
