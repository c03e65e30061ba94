v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hv inverter for the steering lines and the range bit} -200 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=a}
C {devices/opin.sym} -200 -110 0 0 {name=p4 lab=y}

T {L 0.5 um for the 3.3 V gate rating; W 2x the NMOS for even edges, 1.3 ns into 64 gates} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M2
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}

T {L 0.6 um for the 3.3 V gate rating} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M1
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
