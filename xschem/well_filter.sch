v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 160 0 1 {name=p2 lab=VSS}
C {opin.sym} 240 0 0 0 {name=p3 lab=VNW}

N -200 -200 100 -200 {}
N -200 160 100 160 {}

C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=VSS}
T {100 kohm: with c1, 0.2 us,
so an edge a few ns before
a sampling edge barely
reaches the n-wells} 30 -150 0 0 0.2 0.2 {}
N 0 -200 0 -130 {}
N 0 -70 0 30 {}
N 0 0 240 0 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
T {2 pf to vss, no dc load:
the node only holds
junction leakage} 30 70 0 0 0.2 0.2 {}
N 0 90 0 160 {}
