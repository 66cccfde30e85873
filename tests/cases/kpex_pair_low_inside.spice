* pair, klayout-pex 2.5D
.SUBCKT pair A B VSS
X$1 \$I1 A VSS VSS sg13_hv_nmos w=2e-06 l=1e-06
X$2 B VSS VSS VSS sg13_hv_nmos w=2e-06 l=1e-06
Cext_1 A B 1f
Cext_2 A VSS 9.5f
Cext_3 B VSS
+ 6.1f
Cext_4 \$I1 VSS 2.2f
.ENDS
