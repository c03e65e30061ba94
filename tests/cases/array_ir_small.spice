* a small array in the form of Magic's rc extraction: a b6 unit (drain and source written the
* other way round), a replica unit, a b0 unit with its switch gates crossed, and a dummy
.subckt hc_array vdd vss vbp vbpc b6 b5 b4 b3 b2 b1 b0 x rep
X0 vdd__p1 vbp u0_inner vdd sg13_hv_pmos w=4.8u l=6u
R0 u0_inner u0_inner__a 12.5
X1 u0_inner__a vbpc u0_middle vdd sg13_hv_pmos w=2u l=1u
X2 x__p3 b6_on__p1 u0_middle vdd sg13_hv_pmos w=1u l=0.5u
X3 u0_middle b6_off vss vdd sg13_hv_pmos w=1u l=0.5u
X4 u1_inner vbp vdd__p2 vdd sg13_hv_pmos w=4.8u l=6u
X5 u1_middle vbpc u1_inner vdd sg13_hv_pmos w=2u l=1u
X6 rep__p1 vss u1_middle vdd sg13_hv_pmos w=1u l=0.5u
X7 vss vdd u1_middle vdd sg13_hv_pmos w=1u l=0.5u
X9 u2_inner vbp vdd__p3 vdd sg13_hv_pmos w=4.8u l=6u
X10 u2_middle vbpc u2_inner vdd sg13_hv_pmos w=2u l=1u
X11 x b0_off u2_middle vdd sg13_hv_pmos w=1u l=0.5u
X12 vss b0_on u2_middle vdd sg13_hv_pmos w=1u l=0.5u
X13 vdd vdd vdd vdd sg13_hv_pmos w=4.8u l=6u
R1 vdd vdd__p1 1.0
R2 vdd vdd__p2 1.0
R3 vdd vdd__p3 1.0
.ends hc_array
