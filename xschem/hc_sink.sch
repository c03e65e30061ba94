v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wide-swing cascoded 1:1 NMOS mirror: takes the replica current at in and sinks its copy at out} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=ibn}

T {input cascode: Vdsat 0.19 V at 64 uA} -260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -200 0 0 {name=M3
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l2 lab=ibn}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l3 lab=input_drain}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l4 lab=vss}

T {input mirror: 2048 um2 each for 0.11 % pair sigma at gm/ID 4.8} -260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=M1
l=16u
w=128u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l5 lab=input_drain}
C {devices/lab_pin.sym} -220 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} -180 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 0 0 1 {name=l8 lab=vss}

T {output cascode: equal to the input one, so both mirror drains sit alike} 160 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M4
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 lab=ibn}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l11 lab=output_drain}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l12 lab=vss}

T {output mirror: equal to the input one} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2
l=16u
w=128u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=output_drain}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}

T {cascode bias diode: W 1.2 um splits the headroom of M1 and M3 evenly, 0.15 V or more each at every corner} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M5
l=4u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 lab=ibn}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=ibn}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=vss}
