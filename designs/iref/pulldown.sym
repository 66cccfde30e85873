v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XPD"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 0 -40 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=SN dir=inout sim_pinnumber=1}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in sim_pinnumber=2}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=3}
T {SN} 5 -57 0 0 0.2 0.2 {}
T {G} -35 -7 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {pull-down} -32 -30 0 0 0.22 0.22 {}
T {16 x 0.3/10} -32 -12 0 0 0.18 0.18 {}
T {@name} 45 -75 0 0 0.2 0.2 {}
