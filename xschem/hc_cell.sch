v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 uA cascoded PMOS unit with its steering pair. The x switch conducts when on is low.} -260 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=vbp}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=vbpc}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=on}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=off}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=x}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=dump}

T {unit: W*L = 28.8 um2 gives 0.54 % sigma at gm/ID 6.3} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M1
l=6u
w=4.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=unit_drain}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}

T {cascode: Vdsat 0.17 V at 1 uA, Rout above 100 Gohm} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=M2
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l5 lab=unit_drain}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l6 lab=vbpc}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l7 lab=cascode_drain}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l8 lab=vdd}

T {switch to x: L 0.5 um for the rail-to-rail gate} -240 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 0 0 0 {name=M3
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l9 lab=cascode_drain}
C {devices/lab_pin.sym} -220 0 0 0 {name=l10 lab=on}
C {devices/lab_pin.sym} -180 30 0 1 {name=l11 lab=x}
C {devices/lab_pin.sym} -180 0 0 1 {name=l12 lab=vdd}

T {switch to dump: equal to the x switch} 160 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M4
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=cascode_drain}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=off}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=dump}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=vdd}
