v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {make-before-break bit driver: b = 1 sends the unit to x (on low, off high). Each line is a NOR of the bit (or its complement) and the other line, buffered by two inverters, so a line rises only after its partner has fallen.} -700 -620 0 0 0.3 0.3 {}
T {The falling line is 3 (4) gate stages from b, the rising line 6 (7), for b rising (falling). L 0.5 um (PMOS) and 0.6 um (NMOS) for the rail-to-rail gates.} -700 -560 0 0 0.2 0.2 {}
C {devices/iopin.sym} -900 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -340 0 0 {name=p3 lab=b}
C {devices/opin.sym} -900 -310 0 0 {name=p4 lab=on}
C {devices/opin.sym} -900 -280 0 0 {name=p5 lab=off}

T {bit complement for the off NOR: two gates and a tie} -640 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -400 0 0 {name=M1
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l2 lab=b}
C {devices/lab_pin.sym} -580 -370 0 1 {name=l3 lab=bb}
C {devices/lab_pin.sym} -580 -400 0 1 {name=l4 lab=vdd}

C {sg13g2_pr/sg13_hv_nmos.sym} -600 -200 0 0 {name=M2
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l5 lab=bb}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l8 lab=vss}

T {on NOR: the bit on the upper PMOS; 4 um drives the next inverter in 0.3 ns} -340 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 0 {name=M3
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} -280 -370 0 1 {name=l11 lab=na}
C {devices/lab_pin.sym} -280 -400 0 1 {name=l12 lab=vdd}

T {feedback from the off line next to the output: on_n rises only once off is low} -340 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -300 0 0 {name=M4
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l13 lab=na}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l14 lab=off}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l15 lab=on_n}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l16 lab=vdd}

C {sg13g2_pr/sg13_hv_nmos.sym} -300 -150 0 0 {name=M5
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 -180 0 1 {name=l17 lab=on_n}
C {devices/lab_pin.sym} -320 -150 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} -280 -120 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -280 -150 0 1 {name=l20 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} -200 -150 0 0 {name=M6
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l21 lab=on_n}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l22 lab=off}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l24 lab=vss}

T {tie: holds na at vss when the bit is high and both PMOS are off} -140 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -150 0 0 {name=M7
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l25 lab=na}
C {devices/lab_pin.sym} -120 -150 0 0 {name=l26 lab=b}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l28 lab=vss}

T {middle inverter} 60 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=M8
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l30 lab=on_n}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l31 lab=on_m}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l32 lab=vdd}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=M9
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l33 lab=on_m}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l34 lab=on_n}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l36 lab=vss}

T {on line PMOS 16 um: the rising edge within the 5 ns budget into the b6 line (1.1 pF, 0.51 pF of it to the off line, and 64 switch gates)} 360 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M10
l=0.5u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l38 lab=on_m}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l39 lab=on}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l40 lab=vdd}

T {on line NMOS 12 um: half the line's 1.1 pF is to the off line (0.51 pF); at 8 um the rising partner pulled the falling line back above the switch's conduction level (tt, ff_hot), at 12 um it stays below at every corner, so the switch that should make is not late} 360 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=M11
l=0.6u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l41 lab=on}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l42 lab=on_m}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l44 lab=vss}

T {off NOR: the bit's complement on the upper PMOS} -340 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 200 0 0 {name=M12
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 170 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -320 200 0 0 {name=l46 lab=bb}
C {devices/lab_pin.sym} -280 230 0 1 {name=l47 lab=nb}
C {devices/lab_pin.sym} -280 200 0 1 {name=l48 lab=vdd}

T {feedback from the on line next to the output: off_n rises only once on is low} -340 240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 300 0 0 {name=M13
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 270 0 1 {name=l49 lab=nb}
C {devices/lab_pin.sym} -320 300 0 0 {name=l50 lab=on}
C {devices/lab_pin.sym} -280 330 0 1 {name=l51 lab=off_n}
C {devices/lab_pin.sym} -280 300 0 1 {name=l52 lab=vdd}

C {sg13g2_pr/sg13_hv_nmos.sym} -300 450 0 0 {name=M14
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -280 420 0 1 {name=l53 lab=off_n}
C {devices/lab_pin.sym} -320 450 0 0 {name=l54 lab=bb}
C {devices/lab_pin.sym} -280 480 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} -280 450 0 1 {name=l56 lab=vss}

C {sg13g2_pr/sg13_hv_nmos.sym} -200 450 0 0 {name=M15
l=0.6u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 420 0 1 {name=l57 lab=off_n}
C {devices/lab_pin.sym} -220 450 0 0 {name=l58 lab=on}
C {devices/lab_pin.sym} -180 480 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} -180 450 0 1 {name=l60 lab=vss}

T {tie: holds nb at vss when the complement is high and both PMOS are off} -140 390 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 450 0 0 {name=M16
l=0.6u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 420 0 1 {name=l61 lab=nb}
C {devices/lab_pin.sym} -120 450 0 0 {name=l62 lab=bb}
C {devices/lab_pin.sym} -80 480 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} -80 450 0 1 {name=l64 lab=vss}

T {middle inverter} 60 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 200 0 0 {name=M17
l=0.5u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 170 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=l66 lab=off_n}
C {devices/lab_pin.sym} 120 230 0 1 {name=l67 lab=off_m}
C {devices/lab_pin.sym} 120 200 0 1 {name=l68 lab=vdd}

C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=M18
l=0.6u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 370 0 1 {name=l69 lab=off_m}
C {devices/lab_pin.sym} 80 400 0 0 {name=l70 lab=off_n}
C {devices/lab_pin.sym} 120 430 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 120 400 0 1 {name=l72 lab=vss}

T {off line PMOS 16 um: as M10} 360 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M19
l=0.5u
w=16u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l74 lab=off_m}
C {devices/lab_pin.sym} 420 230 0 1 {name=l75 lab=off}
C {devices/lab_pin.sym} 420 200 0 1 {name=l76 lab=vdd}

T {off line NMOS 12 um: as M11} 360 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M20
l=0.6u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l77 lab=off}
C {devices/lab_pin.sym} 380 400 0 0 {name=l78 lab=off_m}
C {devices/lab_pin.sym} 420 430 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l80 lab=vss}
