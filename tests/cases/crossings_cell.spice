* iref, extracted by Magic
.subckt iref VDD VSS IOUT IBN1 IBP0 IBP1
X1 VSS__label1xt1 VSS__label1xt2 VSS__label1xt0 rppd l=18.93u w=0.5u postsim=1
X6 VDD__label2xt20 pg__label6xt18 net18 VDD__label2xt1 sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=10u pre_layout=0
X8 rs__label0xt1 ng__label5xt27 net_52_76_0 VSS__label1xt47 sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=10u pre_layout=0
X13 net18 pg__label6xt19 IBP0__label9xt0 VDD__label2xt1 sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=10u pre_layout=0
Rw0 IBN1 IBN1__label4xt0 70.0665
Cw0 IBN1__label4xt0 IOUT__label3xt0 7.63013e-15
.ends iref
