v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LO pulse with gap and switch driver} -400 -120 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=A}
C {ipin.sym} -400 120 0 0 {name=p4 lab=B}
C {ipin.sym} -400 160 0 0 {name=p5 lab=EN}
C {opin.sym} -400 200 0 0 {name=p6 lab=LO}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=AD}
T {L 9.5u: 5 kohm RC gap, flatter over corners than gate delays} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=AD}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=VSS}
T {2.5u square: 9 fF sets the gap with the rppd} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1060 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 1060 30 0 1 {name=l6 lab=PM1}
C {lab_pin.sym} 1060 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l8 lab=AD}
T {W 1.5u: three-high stack, light RC load} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1580 -30 0 1 {name=l9 lab=PM1}
C {lab_pin.sym} 1580 30 0 1 {name=l10 lab=PM2}
C {lab_pin.sym} 1580 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l12 lab=B}
T {W 1.5u: three-high stack, light RC load} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2100 -30 0 1 {name=l13 lab=PM2}
C {lab_pin.sym} 2100 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 2100 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 2060 0 0 0 {name=l16 lab=EN}
T {W 1.5u: three-high stack, light RC load} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 2620 30 0 1 {name=l18 lab=PB}
C {lab_pin.sym} 2620 0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l20 lab=AD}
T {W 1u: pulse end drives 2u only} 2660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3140 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 3140 30 0 1 {name=l22 lab=PB}
C {lab_pin.sym} 3140 0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 3100 0 0 0 {name=l24 lab=B}
T {W 1u: pulse end drives 2u only} 3180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3660 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 3660 30 0 1 {name=l26 lab=PB}
C {lab_pin.sym} 3660 0 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 3620 0 0 0 {name=l28 lab=EN}
T {W 1u: pulse end drives 2u only} 3700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=D1}
C {lab_pin.sym} 20 330 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l32 lab=PB}
T {W 0.6u: taper stage 1, fanout about 2.3} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 540 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 540 330 0 1 {name=l34 lab=D1}
C {lab_pin.sym} 540 300 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 500 300 0 0 {name=l36 lab=PB}
T {W 1.5u: taper stage 1, equal edges} 580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1060 270 0 1 {name=l37 lab=D2}
C {lab_pin.sym} 1060 330 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 1060 300 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l40 lab=D1}
T {W 1.5u: taper stage 2, fanout about 2.3} 1100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=M10 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.224p ad=1.224p ps=7.88u pd=7.88u}
C {lab_pin.sym} 1580 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1580 330 0 1 {name=l42 lab=D2}
C {lab_pin.sym} 1580 300 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1540 300 0 0 {name=l44 lab=D1}
T {W 3.6u: taper stage 2, equal edges} 1620 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=M11 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 2100 270 0 1 {name=l45 lab=D3}
C {lab_pin.sym} 2100 330 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2100 300 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2060 300 0 0 {name=l48 lab=D2}
T {W 3.5u: taper stage 3, fanout about 2.3} 2140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 300 0 0 {name=M12 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2620 270 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2620 330 0 1 {name=l50 lab=D3}
C {lab_pin.sym} 2620 300 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 2580 300 0 0 {name=l52 lab=D2}
T {W 8u: taper stage 3, equal edges} 2660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 300 0 0 {name=M13 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.38p ad=2.38p ps=14.68u pd=14.68u}
C {lab_pin.sym} 3140 270 0 1 {name=l53 lab=D4}
C {lab_pin.sym} 3140 330 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 3140 300 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 3100 300 0 0 {name=l56 lab=D3}
T {W 7u: taper stage 4, fanout about 2.3} 3180 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 300 0 0 {name=M14 l=0.13u w=17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.78p ad=5.78p ps=34.68u pd=34.68u}
C {lab_pin.sym} 3660 270 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 3660 330 0 1 {name=l58 lab=D4}
C {lab_pin.sym} 3660 300 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 3620 300 0 0 {name=l60 lab=D3}
T {W 17u: taper stage 4, equal edges} 3700 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M15 l=0.13u w=13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.7486p ad=2.7486p ps=17.8171u pd=17.8171u}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=LO}
C {lab_pin.sym} 20 630 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l64 lab=D4}
T {W 13u ng 7: edge below 40 ps at slow} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M16 l=0.13u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.7657p ad=6.7657p ps=39.5314u pd=39.5314u}
C {lab_pin.sym} 540 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 540 630 0 1 {name=l66 lab=LO}
C {lab_pin.sym} 540 600 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 500 600 0 0 {name=l68 lab=D4}
T {W 32u ng 7: edge below 40 ps at slow} 580 640 0 0 0.2 0.2 {}
