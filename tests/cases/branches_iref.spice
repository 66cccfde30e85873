.subckt iref VDD VSS IOUT IBN1 IBP0 IBP1
*.iopin VDD
*.iopin VSS
*.opin IOUT
*.opin IBN1
*.opin IBP0
*.opin IBP1
XPD SN VDD VSS pulldown
XMC1 VSS SN VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMC2 VSS SN VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMS2 NG SN VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
XMS1 SN PG VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM3A net1 PG VDD VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM3B NG PG net1 VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM4A net2 PG VDD VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM4B PG PG net2 VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM1A NG NG net3 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM1B net3 NG VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_1A PG NG net4 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_1B net4 NG RS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_2A PG NG net5 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_2B net5 NG RS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_3A PG NG net6 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_3B net6 NG RS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_4A PG NG net7 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_4B net7 NG RS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XR1 RS net8 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR2 net8 net9 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR3 net9 net10 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR4 net10 net11 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR5 net11 net12 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR6 net12 net13 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR7 net13 net14 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR8 net14 VSS VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XM5A IOUT NG net15 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM5B net15 NG VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM6A IBN1 NG net16 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM6B net16 NG VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM8A net17 PG VDD VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM8B IBP1 PG net17 VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM7A net18 PG VDD VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM7B IBP0 PG net18 VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
.ends
