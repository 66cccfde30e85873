v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 97.5 -42.5 102.5 -37.5 {name=IOUT dir=out sim_pinnumber=3}
B 5 97.5 -22.5 102.5 -17.5 {name=IBN1 dir=out sim_pinnumber=4}
B 5 97.5 17.5 102.5 22.5 {name=IBP0 dir=out sim_pinnumber=5}
B 5 97.5 37.5 102.5 42.5 {name=IBP1 dir=out sim_pinnumber=6}
T {VDD} -10 -55 0 0 0.2 0.2 {}
T {VSS} -10 42 0 0 0.2 0.2 {}
T {IOUT} 75 -47 0 1 0.2 0.2 {}
T {IBN1} 75 -27 0 1 0.2 0.2 {}
T {IBP0} 75 13 0 1 0.2 0.2 {}
T {IBP1} 75 33 0 1 0.2 0.2 {}
T {iref} -70 -8 0 0 0.3 0.3 {}
T {@name} -80 -75 0 0 0.2 0.2 {}
