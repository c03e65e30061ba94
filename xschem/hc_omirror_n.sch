v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS output mirror, gain 1 or 5} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=dn}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=rng}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=rngb}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=M7
l=10u
w=60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {diode: 600 um2 for 0.3 % ratio sigma; L 10 um keeps DIBL low} -300 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l1 lab=dn}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=dn}
C {devices/lab_pin.sym} -180 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -180 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M8A
l=10u
w=59.88u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segment 1, always on} -40 60 0 0 0.2 0.2 {}
T {segments 0.2 % narrower than M7 (four fingers of 14.97 um against 15 um): this cancels the DIBL gain of a drain at vdd/2 against the 1 V diode, so eps_n meets eps_p at tt} -40 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=dn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M8B
l=10u
w=59.88u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {segments 2-5, gate switched} 160 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=segment_gate}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M8C
l=10u
w=59.88u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=segment_gate}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M8D
l=10u
w=59.88u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=segment_gate}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M8E
l=10u
w=59.88u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=segment_gate}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=vss}
T {range switches} 200 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -160 0 0 {name=M15
l=0.6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {joins the segment gates to dn when rng = 1; L 0.6 um for the rail-to-rail gate} 240 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l25 lab=dn}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l26 lab=rng}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l27 lab=segment_gate}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -160 0 0 {name=M16
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {holds the segment gates at vss when rng = 0} 740 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l29 lab=segment_gate}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l30 lab=rngb}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l32 lab=vss}
