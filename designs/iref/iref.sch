v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref: 1 uA self-biased beta multiplier with start-up and four outputs} -80 -720 0 0 0.5 0.5 {}
T {Every core and output device is a unit of two series devices, each w = 10u, l = 10u, ng = 1} -80 -670 0 0 0.3 0.3 {}
T {Start-up} -80 300 0 0 0.4 0.4 {}
T {Core, K = 4} 660 300 0 0 0.4 0.4 {}
T {Outputs} 1660 300 0 0 0.4 0.4 {}
T {Rs: 8 rppd segments in series, w = 0.5u, l = 22.07u, 11.48 kOhm each by the kit's formula} 940 205 0 0 0.25 0.25 {}
T {Rs, VSS end: 15 rsil segments in series, w = 0.5u, l = 37.7u, 535 Ohm each by the kit's formula} 940 345 0 0 0.25 0.25 {}
T {MS1 copies the core current into SN, and the stack MS2A to MS2C injects a few uA into NG while SN is low.} -80 -630 0 0 0.25 0.25 {}
T {MC1 holds SN low through a fast supply ramp.} -80 -605 0 0 0.25 0.25 {}
N -80 -560 1960 -560 {lab=VDD}
N -80 260 1960 260 {lab=VSS}
C {iopin.sym} -80 -560 0 1 {name=p1 lab=VDD sim_pinnumber=1}
C {iopin.sym} -80 260 0 1 {name=p2 lab=VSS sim_pinnumber=2}
C {opin.sym} 2080 -180 0 0 {name=p3 lab=IOUT sim_pinnumber=3}
C {opin.sym} 2080 -150 0 0 {name=p4 lab=IBN1 sim_pinnumber=4}
C {opin.sym} 2080 -350 0 0 {name=p5 lab=IBP0 sim_pinnumber=5}
C {opin.sym} 2080 -320 0 0 {name=p6 lab=IBP1 sim_pinnumber=6}
C {designs/iref/pulldown.sym} 40 -200 0 0 {name=XPD}
N 40 -280 40 -340 {lab=SN}
N -20 -200 -20 -560 {lab=VDD}
N 40 -120 40 260 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -80 0 0 {name=MC1
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 140 -340 140 -80 {lab=SN}
N 140 -80 160 -80 {lab=SN}
N 250 -110 250 260 {lab=VSS}
N 200 -110 250 -110 {lab=VSS}
N 200 -80 250 -80 {lab=VSS}
N 200 -50 250 -50 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -280 0 0 {name=MS2A
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 340 -280 360 -280 {lab=SN}
N 400 -280 440 -280 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -200 0 0 {name=MS2B
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 340 -200 360 -200 {lab=SN}
N 400 -200 440 -200 {lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -120 0 0 {name=MS2C
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 340 -120 360 -120 {lab=SN}
N 400 -120 440 -120 {lab=VDD}
N 340 -340 340 -120 {lab=SN}
N 400 -310 440 -310 {lab=VDD}
N 400 -250 400 -230 {}
N 400 -170 400 -150 {}
N 400 -90 400 -40 {lab=NG}
C {lab_pin.sym} 440 -310 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -280 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -200 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -120 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -440 0 1 {name=MS1
l=5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 540 -470 540 -560 {lab=VDD}
N 540 -440 510 -440 {lab=VDD}
N 510 -440 510 -500 {lab=VDD}
N 510 -500 540 -500 {lab=VDD}
N 540 -410 540 -340 {lab=SN}
N 40 -340 540 -340 {lab=SN}
C {lab_wire.sym} 460 -340 0 0 {name=l3 sig_type=std_logic lab=SN}
N 400 -40 680 -40 {lab=NG}
C {lab_wire.sym} 500 -40 0 0 {name=l4 sig_type=std_logic lab=NG}
N 580 -440 680 -440 {lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -480 0 0 {name=M3A
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -400 0 0 {name=M3B
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 740 -510 740 -560 {lab=VDD}
N 740 -450 740 -430 {}
N 680 -480 700 -480 {lab=PG}
N 680 -400 700 -400 {lab=PG}
N 680 -480 680 -400 {lab=PG}
N 740 -480 790 -480 {lab=VDD}
N 740 -400 790 -400 {lab=VDD}
C {lab_pin.sym} 790 -480 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 790 -400 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 740 -370 740 -110 {lab=NG}
N 680 -440 880 -440 {lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -480 0 0 {name=M4A
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -400 0 0 {name=M4B
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 -510 940 -560 {lab=VDD}
N 940 -450 940 -430 {}
N 880 -480 900 -480 {lab=PG}
N 880 -400 900 -400 {lab=PG}
N 880 -480 880 -340 {lab=PG}
N 880 -340 940 -340 {lab=PG}
N 940 -480 990 -480 {lab=VDD}
N 940 -400 990 -400 {lab=VDD}
C {lab_pin.sym} 990 -480 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 940 -370 940 -110 {lab=PG}
N 880 -440 1680 -440 {lab=PG}
C {lab_wire.sym} 1200 -440 0 0 {name=l9 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -80 0 0 {name=M1A
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=M1B
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 740 -50 740 -30 {}
N 680 -80 700 -80 {lab=NG}
N 680 0 700 0 {lab=NG}
N 680 -140 680 0 {lab=NG}
N 680 -140 740 -140 {lab=NG}
N 740 -80 790 -80 {lab=VSS}
N 740 0 790 0 {lab=VSS}
C {lab_pin.sym} 790 -80 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 790 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 740 30 740 260 {lab=VSS}
N 680 -40 880 -40 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -80 0 0 {name=M2_1A
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 0 {name=M2_1B
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 940 -50 940 -30 {}
N 880 -80 900 -80 {lab=NG}
N 880 0 900 0 {lab=NG}
N 880 -80 880 0 {lab=NG}
N 940 -80 990 -80 {lab=VSS}
N 940 0 990 0 {lab=VSS}
C {lab_pin.sym} 990 -80 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 990 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 940 30 940 60 {lab=RS}
N 880 -40 1080 -40 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -80 0 0 {name=M2_2A
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=M2_2B
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1140 -50 1140 -30 {}
N 1080 -80 1100 -80 {lab=NG}
N 1080 0 1100 0 {lab=NG}
N 1080 -80 1080 0 {lab=NG}
N 1140 -80 1190 -80 {lab=VSS}
N 1140 0 1190 0 {lab=VSS}
C {lab_pin.sym} 1190 -80 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1190 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 1140 -140 1140 -110 {lab=PG}
N 1140 30 1140 60 {lab=RS}
N 1080 -40 1280 -40 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -80 0 0 {name=M2_3A
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 0 0 0 {name=M2_3B
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1340 -50 1340 -30 {}
N 1280 -80 1300 -80 {lab=NG}
N 1280 0 1300 0 {lab=NG}
N 1280 -80 1280 0 {lab=NG}
N 1340 -80 1390 -80 {lab=VSS}
N 1340 0 1390 0 {lab=VSS}
C {lab_pin.sym} 1390 -80 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1390 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 1340 -140 1340 -110 {lab=PG}
N 1340 30 1340 60 {lab=RS}
N 1280 -40 1480 -40 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -80 0 0 {name=M2_4A
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 0 0 0 {name=M2_4B
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1540 -50 1540 -30 {}
N 1480 -80 1500 -80 {lab=NG}
N 1480 0 1500 0 {lab=NG}
N 1480 -80 1480 0 {lab=NG}
N 1540 -80 1590 -80 {lab=VSS}
N 1540 0 1590 0 {lab=VSS}
C {lab_pin.sym} 1590 -80 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1590 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1540 -140 1540 -110 {lab=PG}
N 1540 30 1540 60 {lab=RS}
N 940 -140 1140 -140 {lab=PG}
N 1140 -140 1340 -140 {lab=PG}
N 1340 -140 1540 -140 {lab=PG}
N 940 60 1140 60 {lab=RS}
N 1140 60 1340 60 {lab=RS}
N 1340 60 1540 60 {lab=RS}
C {lab_wire.sym} 1240 60 0 0 {name=l20 sig_type=std_logic lab=RS}
N 940 60 940 180 {lab=RS}
C {sg13g2_pr/rppd.sym} 970 180 3 0 {name=R1
w=0.5e-6
l=22.07e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=11.48k
}
N 1000 180 1020 180 {}
C {sg13g2_pr/rppd.sym} 1050 180 3 0 {name=R2
w=0.5e-6
l=22.07e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=11.48k
}
N 1080 180 1100 180 {}
C {sg13g2_pr/rppd.sym} 1130 180 3 0 {name=R3
w=0.5e-6
l=22.07e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=11.48k
}
N 1160 180 1180 180 {}
C {sg13g2_pr/rppd.sym} 1210 180 3 0 {name=R4
w=0.5e-6
l=22.07e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=11.48k
}
N 1240 180 1260 180 {}
C {sg13g2_pr/rppd.sym} 1290 180 3 0 {name=R5
w=0.5e-6
l=22.07e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=11.48k
}
N 1320 180 1340 180 {}
C {sg13g2_pr/rppd.sym} 1370 180 3 0 {name=R6
w=0.5e-6
l=22.07e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=11.48k
}
N 1400 180 1420 180 {}
C {sg13g2_pr/rppd.sym} 1450 180 3 0 {name=R7
w=0.5e-6
l=22.07e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=11.48k
}
N 1480 180 1500 180 {}
C {sg13g2_pr/rppd.sym} 1530 180 3 0 {name=R8
w=0.5e-6
l=22.07e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
value=11.48k
}
N 1560 180 1600 180 {lab=RSIL}
C {lab_pin.sym} 1600 180 0 1 {name=l33 sig_type=std_logic lab=RSIL}
N 920 400 940 400 {lab=RSIL}
C {lab_pin.sym} 920 400 0 0 {name=l34 sig_type=std_logic lab=RSIL}
C {sg13g2_pr/rsil.sym} 970 400 3 0 {name=R9
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1000 400 1020 400 {}
C {sg13g2_pr/rsil.sym} 1050 400 3 0 {name=R10
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1080 400 1100 400 {}
C {sg13g2_pr/rsil.sym} 1130 400 3 0 {name=R11
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1160 400 1180 400 {}
C {sg13g2_pr/rsil.sym} 1210 400 3 0 {name=R12
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1240 400 1260 400 {}
C {sg13g2_pr/rsil.sym} 1290 400 3 0 {name=R13
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1320 400 1340 400 {}
C {sg13g2_pr/rsil.sym} 1370 400 3 0 {name=R14
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1400 400 1420 400 {}
C {sg13g2_pr/rsil.sym} 1450 400 3 0 {name=R15
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1480 400 1500 400 {}
C {sg13g2_pr/rsil.sym} 1530 400 3 0 {name=R16
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1560 400 1580 400 {}
C {sg13g2_pr/rsil.sym} 1610 400 3 0 {name=R17
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1640 400 1660 400 {}
C {sg13g2_pr/rsil.sym} 1690 400 3 0 {name=R18
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1720 400 1740 400 {}
C {sg13g2_pr/rsil.sym} 1770 400 3 0 {name=R19
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1800 400 1820 400 {}
C {sg13g2_pr/rsil.sym} 1850 400 3 0 {name=R20
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1880 400 1900 400 {}
C {sg13g2_pr/rsil.sym} 1930 400 3 0 {name=R21
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 1960 400 1980 400 {}
C {sg13g2_pr/rsil.sym} 2010 400 3 0 {name=R22
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 2040 400 2060 400 {}
C {sg13g2_pr/rsil.sym} 2090 400 3 0 {name=R23
w=0.5e-6
l=37.7e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
value=535.5
}
N 2120 400 2140 400 {lab=VSS}
C {lab_pin.sym} 2140 400 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 1480 -40 1680 -40 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -80 0 0 {name=M5A
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 0 0 0 {name=M5B
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1740 -50 1740 -30 {}
N 1680 -80 1700 -80 {lab=NG}
N 1680 0 1700 0 {lab=NG}
N 1680 -80 1680 0 {lab=NG}
N 1740 -80 1790 -80 {lab=VSS}
N 1740 0 1790 0 {lab=VSS}
C {lab_pin.sym} 1790 -80 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1790 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1740 30 1740 260 {lab=VSS}
N 1740 -110 1740 -180 {lab=IOUT}
N 1740 -180 2080 -180 {lab=IOUT}
N 1680 -40 1880 -40 {lab=NG}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -80 0 0 {name=M6A
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=M6B
l=10u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1940 -50 1940 -30 {}
N 1880 -80 1900 -80 {lab=NG}
N 1880 0 1900 0 {lab=NG}
N 1880 -80 1880 0 {lab=NG}
N 1940 -80 1990 -80 {lab=VSS}
N 1940 0 1990 0 {lab=VSS}
C {lab_pin.sym} 1990 -80 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1990 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1940 30 1940 260 {lab=VSS}
N 1940 -110 1940 -150 {lab=IBN1}
N 1940 -150 2080 -150 {lab=IBN1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -480 0 0 {name=M8A
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -400 0 0 {name=M8B
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1740 -510 1740 -560 {lab=VDD}
N 1740 -450 1740 -430 {}
N 1680 -480 1700 -480 {lab=PG}
N 1680 -400 1700 -400 {lab=PG}
N 1680 -480 1680 -400 {lab=PG}
N 1740 -480 1790 -480 {lab=VDD}
N 1740 -400 1790 -400 {lab=VDD}
C {lab_pin.sym} 1790 -480 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1790 -400 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 1740 -370 1740 -320 {lab=IBP1}
N 1740 -320 2080 -320 {lab=IBP1}
N 1680 -440 1880 -440 {lab=PG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -480 0 0 {name=M7A
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 -400 0 0 {name=M7B
l=10u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1940 -510 1940 -560 {lab=VDD}
N 1940 -450 1940 -430 {}
N 1880 -480 1900 -480 {lab=PG}
N 1880 -400 1900 -400 {lab=PG}
N 1880 -480 1880 -400 {lab=PG}
N 1940 -480 1990 -480 {lab=VDD}
N 1940 -400 1990 -400 {lab=VDD}
C {lab_pin.sym} 1990 -480 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1990 -400 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 1940 -370 1940 -350 {lab=IBP0}
N 1940 -350 2080 -350 {lab=IBP0}
