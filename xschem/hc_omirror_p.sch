v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS output mirror, gain 1 or 5} -400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=dp}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=rng}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=rngb}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 0 0 0 {name=M5
l=3u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {diode: 180 um2 for 0.3 % ratio sigma, Vsg 1.24 V at 74 uA ss_cold} -300 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 0 0 0 {name=l2 lab=dp}
C {devices/lab_pin.sym} -180 30 0 1 {name=l3 lab=dp}
C {devices/lab_pin.sym} -180 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M6A
l=3u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {segment 1, always on} -40 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=dp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M6B
l=3u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {segments 2-5, gate switched} 160 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=segment_gate}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M6C
l=3u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=segment_gate}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=out}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M6D
l=3u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=segment_gate}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M6E
l=3u
w=60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l22 lab=segment_gate}
C {devices/lab_pin.sym} 820 30 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 820 0 0 1 {name=l24 lab=vdd}
T {range switches} 200 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -160 0 0 {name=M13
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {joins the segment gates to dp when rng = 1; L 0.5 um for the rail-to-rail gate} 240 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l25 lab=dp}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l26 lab=rngb}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l27 lab=segment_gate}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -160 0 0 {name=M14
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {holds the segment gates at vdd when rng = 0} 740 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l30 lab=rng}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l31 lab=segment_gate}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l32 lab=vdd}
