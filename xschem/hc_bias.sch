v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference mirror: ten units from iref set vbp, a diode branch sets vbpc, two cascoded copies source ibn and iba} -400 -560 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -440 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -400 -410 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -400 -380 0 0 {name=p5 lab=vbpc}
C {devices/opin.sym} -400 -350 0 0 {name=p6 lab=ibn}
C {devices/opin.sym} -400 -320 0 0 {name=p7 lab=iba}

T {ten unit devices, one per uA of iref; m=10 on the kit device draws the mismatch of the whole area, since the kit divides its delvto and factuo sigma by sqrt(m W L)} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1
l=6u
w=4.8u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=reference_drain}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}

T {ten unit cascodes: M1 sees the units' Vds} 40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=M2
l=1u
w=2u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l5 lab=reference_drain}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 lab=vbpc}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 lab=vdd}

T {ten unit switches held on, as in a steered cell} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M3
l=0.5u
w=1u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 lab=iref}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 lab=vdd}

T {ibn: 10 uA copy} 340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M4
l=6u
w=4.8u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l15 lab=ibn_source}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l16 lab=vdd}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -250 0 0 {name=M5
l=1u
w=2u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l17 lab=ibn_source}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l18 lab=vbpc}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l19 lab=ibn}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l20 lab=vdd}

T {iba: 10 uA copy} 640 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M6
l=6u
w=4.8u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l23 lab=iba_source}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l24 lab=vdd}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=M7
l=1u
w=2u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l25 lab=iba_source}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l27 lab=iba}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l28 lab=vdd}

T {2 uA for the vbpc branch; left without a cascode so that no loop runs through vbpc} 940 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=M8
l=6u
w=4.8u
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l31 lab=bias_diode}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l32 lab=vdd}

C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=M9
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l33 lab=bias_diode}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l34 lab=bias_diode}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l36 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=M10
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l37 lab=vbpc}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l38 lab=bias_diode}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l40 lab=vss}

T {vbpc diode: 1.5 V below vdd at 2 uA, so the units get 0.49 V across them} 1240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M11
l=5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l42 lab=vbpc}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l43 lab=vbpc}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l44 lab=vdd}
