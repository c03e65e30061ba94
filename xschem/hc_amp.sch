v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {class-AB input pair, sized by the gm/ID procedure (doc/amplifier.md)} -400 -660 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=iba}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=dp}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=dn}
T {bias input} -400 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -200 0 0 {name=M10
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {iba diode, long L for a quiet copy} -380 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l1 lab=iba}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l2 lab=iba}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 -200 0 0 {name=M11
l=4u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {1:1 copy of iba} -140 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l5 lab=bias_gate}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l6 lab=iba}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -80 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -400 0 0 {name=M12
l=1u
w=13u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {10 uA diode at gm/ID 8} -140 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l10 lab=bias_gate}
C {devices/lab_pin.sym} -80 -370 0 1 {name=l11 lab=bias_gate}
C {devices/lab_pin.sym} -80 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=M9
l=1u
w=43.7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {3.36 x M12 sets Iq, re-centred in step 4} 160 -470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l14 lab=bias_gate}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l15 lab=gate_n}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l16 lab=vdd}
T {bias branch} 200 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=M2
l=1u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {copy of M1, bulk at vss} 240 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l17 lab=gate_n}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l18 lab=gate_n}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l19 lab=mid}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M4
l=1u
w=44.7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {copy of M3, own well at mid} 240 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l21 lab=mid}
C {devices/lab_pin.sym} 180 0 0 0 {name=l22 lab=gate_p}
C {devices/lab_pin.sym} 220 30 0 1 {name=l23 lab=gate_p}
C {devices/lab_pin.sym} 220 0 0 1 {name=l24 lab=mid}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=R1
w=0.5e-6
l=135e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {70 k pull-up of the level divider} 20 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 120 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 100 180 0 1 {name=l26 lab=gate_p}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=R2
w=0.5e-6
l=13.85e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {7.4 k: sets in where M1 at ss_cold and M3 at ss_hot keep equal headroom; the divider holds gate_p through 6.7 k, so a 5 % step of iba moves in by about 17 mV} 240 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 120 0 1 {name=l27 lab=gate_p}
C {devices/lab_pin.sym} 300 180 0 1 {name=l28 lab=vss}
T {input pair} 600 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M1
l=1u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {gm/ID 8 at Vsb 1.4 V, gm 267 uS} 640 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l29 lab=dp}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l30 lab=gate_n}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l31 lab=in}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3
l=1u
w=44.7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same gm as M1 at Iq, own well at in} 640 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l33 lab=in}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=gate_p}
C {devices/lab_pin.sym} 620 30 0 1 {name=l35 lab=dn}
C {devices/lab_pin.sym} 620 0 0 1 {name=l36 lab=in}
