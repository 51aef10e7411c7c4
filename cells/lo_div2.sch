v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LO clock receiver and quadrature divider} -400 -120 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CK2P}
C {ipin.sym} -400 120 0 0 {name=p4 lab=CK2N}
C {ipin.sym} -400 160 0 0 {name=p5 lab=EN}
C {opin.sym} -400 200 0 0 {name=p6 lab=I}
C {opin.sym} -400 240 0 0 {name=p7 lab=IB}
C {opin.sym} -400 280 0 0 {name=p8 lab=Q}
C {opin.sym} -400 320 0 0 {name=p9 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=EN}
T {W 0.3u: static enable} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=l6 lab=ENB}
C {lab_pin.sym} 540 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l8 lab=EN}
T {W 0.6u: static enable} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=XN}
C {lab_pin.sym} 1060 30 0 1 {name=l10 lab=RXN}
C {lab_pin.sym} 1060 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=CK2P}
T {W 2u: stack matches NOR rise} 1100 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=RXN}
C {lab_pin.sym} 1580 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1540 0 0 0 {name=l16 lab=EN}
T {W 2u: stack matches NOR rise} 1620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2100 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 2100 30 0 1 {name=l18 lab=XN}
C {lab_pin.sym} 2100 0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 2060 0 0 0 {name=l20 lab=CK2P}
T {W 2u: clock input, about 5 fF on the source} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2620 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2620 30 0 1 {name=l22 lab=XN}
C {lab_pin.sym} 2620 0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l24 lab=EN}
T {W 2u: clock input, about 5 fF on the source} 2660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 3140 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 3140 30 0 1 {name=l26 lab=RXP}
C {lab_pin.sym} 3140 0 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 3100 0 0 0 {name=l28 lab=ENB}
T {W 4u: series pair matches NAND fall} 3180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 3660 -30 0 1 {name=l29 lab=RXP}
C {lab_pin.sym} 3660 30 0 1 {name=l30 lab=XP}
C {lab_pin.sym} 3660 0 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 3620 0 0 0 {name=l32 lab=CK2N}
T {W 4u: series pair matches NAND fall} 3700 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=XP}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l36 lab=CK2N}
T {W 1u: matches NAND pull-up} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 270 0 1 {name=l37 lab=XP}
C {lab_pin.sym} 540 330 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 540 300 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 500 300 0 0 {name=l40 lab=ENB}
T {W 1u: matches NAND pull-up} 580 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 270 0 1 {name=l41 lab=XP}
C {lab_pin.sym} 1060 330 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1060 300 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l44 lab=XN}
T {W 0.6u: weak cross-coupling aligns phases} 1100 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 300 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1580 270 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1580 330 0 1 {name=l46 lab=XP}
C {lab_pin.sym} 1580 300 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1540 300 0 0 {name=l48 lab=XN}
T {W 1.2u: weak cross-coupling} 1620 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 300 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2100 270 0 1 {name=l49 lab=XN}
C {lab_pin.sym} 2100 330 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2100 300 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2060 300 0 0 {name=l52 lab=XP}
T {W 0.6u: weak cross-coupling aligns phases} 2140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 300 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2620 270 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2620 330 0 1 {name=l54 lab=XN}
C {lab_pin.sym} 2620 300 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2580 300 0 0 {name=l56 lab=XP}
T {W 1.2u: weak cross-coupling} 2660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 300 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3140 270 0 1 {name=l57 lab=CKP}
C {lab_pin.sym} 3140 330 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 3140 300 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 3100 300 0 0 {name=l60 lab=XN}
T {W 2u: drives about 15 fF of latch clock} 3180 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 300 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 3660 270 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 3660 330 0 1 {name=l62 lab=CKP}
C {lab_pin.sym} 3660 300 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 3620 300 0 0 {name=l64 lab=XN}
T {W 4u: equal rise and fall} 3700 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=CKN}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l68 lab=XP}
T {W 2u: drives about 15 fF of latch clock} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 540 570 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 540 630 0 1 {name=l70 lab=CKN}
C {lab_pin.sym} 540 600 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 500 600 0 0 {name=l72 lab=XP}
T {W 4u: equal rise and fall} 580 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 570 0 1 {name=l73 lab=CKN}
C {lab_pin.sym} 1060 630 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l76 lab=CKP}
T {W 0.6u: weak cross-coupling removes skew} 1100 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 600 0 0 {name=M20 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1580 570 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1580 630 0 1 {name=l78 lab=CKN}
C {lab_pin.sym} 1580 600 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1540 600 0 0 {name=l80 lab=CKP}
T {W 1.2u: weak cross-coupling} 1620 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 600 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2100 570 0 1 {name=l81 lab=CKP}
C {lab_pin.sym} 2100 630 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 2100 600 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2060 600 0 0 {name=l84 lab=CKN}
T {W 0.6u: weak cross-coupling removes skew} 2140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2620 570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2620 630 0 1 {name=l86 lab=CKP}
C {lab_pin.sym} 2620 600 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2580 600 0 0 {name=l88 lab=CKN}
T {W 1.2u: weak cross-coupling} 2660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3120 600 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3120 570 0 1 {name=l89 lab=CKP}
C {lab_pin.sym} 3120 630 0 1 {name=l90 lab=VSS}
T {latch clock wiring} 3180 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3640 600 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3640 570 0 1 {name=l91 lab=CKN}
C {lab_pin.sym} 3640 630 0 1 {name=l92 lab=VSS}
T {latch clock wiring} 3700 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M23 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 20 870 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l94 lab=MA_P}
C {lab_pin.sym} 20 900 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l96 lab=S2}
T {W 2.4u: stacked pull-up} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 900 0 0 {name=M24 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 540 870 0 1 {name=l97 lab=MA_P}
C {lab_pin.sym} 540 930 0 1 {name=l98 lab=S1}
C {lab_pin.sym} 540 900 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 500 900 0 0 {name=l100 lab=CKN}
T {W 2.4u: stacked pull-up} 580 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 900 0 0 {name=M25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1060 870 0 1 {name=l101 lab=S1}
C {lab_pin.sym} 1060 930 0 1 {name=l102 lab=MA_N}
C {lab_pin.sym} 1060 900 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1020 900 0 0 {name=l104 lab=CKP}
T {W 1.2u: toggles at 1.92 GHz at slow} 1100 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 900 0 0 {name=M26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1580 870 0 1 {name=l105 lab=MA_N}
C {lab_pin.sym} 1580 930 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1580 900 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1540 900 0 0 {name=l108 lab=S2}
T {W 1.2u: toggles at 1.92 GHz at slow} 1620 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 900 0 0 {name=M27 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 2100 870 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2100 930 0 1 {name=l110 lab=MB_P}
C {lab_pin.sym} 2100 900 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2060 900 0 0 {name=l112 lab=S2B}
T {W 2.4u: stacked pull-up} 2140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 900 0 0 {name=M28 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 2620 870 0 1 {name=l113 lab=MB_P}
C {lab_pin.sym} 2620 930 0 1 {name=l114 lab=S1B}
C {lab_pin.sym} 2620 900 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2580 900 0 0 {name=l116 lab=CKN}
T {W 2.4u: stacked pull-up} 2660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 900 0 0 {name=M29 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3140 870 0 1 {name=l117 lab=S1B}
C {lab_pin.sym} 3140 930 0 1 {name=l118 lab=MB_N}
C {lab_pin.sym} 3140 900 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 3100 900 0 0 {name=l120 lab=CKP}
T {W 1.2u: toggles at 1.92 GHz at slow} 3180 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 900 0 0 {name=M30 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3660 870 0 1 {name=l121 lab=MB_N}
C {lab_pin.sym} 3660 930 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 3660 900 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 3620 900 0 0 {name=l124 lab=S2B}
T {W 1.2u: toggles at 1.92 GHz at slow} 3700 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 20 1230 0 1 {name=l126 lab=MC_P}
C {lab_pin.sym} 20 1200 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l128 lab=S1B}
T {W 1u: clocked keeper} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1200 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 1170 0 1 {name=l129 lab=MC_P}
C {lab_pin.sym} 540 1230 0 1 {name=l130 lab=S1}
C {lab_pin.sym} 540 1200 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 500 1200 0 0 {name=l132 lab=CKP}
T {W 1u: clocked keeper} 580 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1060 1170 0 1 {name=l133 lab=S1}
C {lab_pin.sym} 1060 1230 0 1 {name=l134 lab=MC_N}
C {lab_pin.sym} 1060 1200 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1020 1200 0 0 {name=l136 lab=CKN}
T {W 0.5u: clocked keeper, no contention} 1100 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1200 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1580 1170 0 1 {name=l137 lab=MC_N}
C {lab_pin.sym} 1580 1230 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1580 1200 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1540 1200 0 0 {name=l140 lab=S1B}
T {W 0.5u: clocked keeper, no contention} 1620 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1200 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2100 1170 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 2100 1230 0 1 {name=l142 lab=MD_P}
C {lab_pin.sym} 2100 1200 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2060 1200 0 0 {name=l144 lab=S1}
T {W 1u: clocked keeper} 2140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1200 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 1170 0 1 {name=l145 lab=MD_P}
C {lab_pin.sym} 2620 1230 0 1 {name=l146 lab=S1B}
C {lab_pin.sym} 2620 1200 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 2580 1200 0 0 {name=l148 lab=CKP}
T {W 1u: clocked keeper} 2660 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1200 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3140 1170 0 1 {name=l149 lab=S1B}
C {lab_pin.sym} 3140 1230 0 1 {name=l150 lab=MD_N}
C {lab_pin.sym} 3140 1200 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 3100 1200 0 0 {name=l152 lab=CKN}
T {W 0.5u: clocked keeper, no contention} 3180 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1200 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3660 1170 0 1 {name=l153 lab=MD_N}
C {lab_pin.sym} 3660 1230 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 3660 1200 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 3620 1200 0 0 {name=l156 lab=S1}
T {W 0.5u: clocked keeper, no contention} 3700 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M39 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 20 1470 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 20 1530 0 1 {name=l158 lab=SA_P}
C {lab_pin.sym} 20 1500 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l160 lab=S1B}
T {W 2.4u: stacked pull-up} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1500 0 0 {name=M40 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 540 1470 0 1 {name=l161 lab=SA_P}
C {lab_pin.sym} 540 1530 0 1 {name=l162 lab=S2}
C {lab_pin.sym} 540 1500 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 500 1500 0 0 {name=l164 lab=CKP}
T {W 2.4u: stacked pull-up} 580 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1500 0 0 {name=M41 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1060 1470 0 1 {name=l165 lab=S2}
C {lab_pin.sym} 1060 1530 0 1 {name=l166 lab=SA_N}
C {lab_pin.sym} 1060 1500 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1020 1500 0 0 {name=l168 lab=CKN}
T {W 1.2u: toggles at 1.92 GHz at slow} 1100 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1500 0 0 {name=M42 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1580 1470 0 1 {name=l169 lab=SA_N}
C {lab_pin.sym} 1580 1530 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 1580 1500 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1540 1500 0 0 {name=l172 lab=S1B}
T {W 1.2u: toggles at 1.92 GHz at slow} 1620 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1500 0 0 {name=M43 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 2100 1470 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 2100 1530 0 1 {name=l174 lab=SB_P}
C {lab_pin.sym} 2100 1500 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 2060 1500 0 0 {name=l176 lab=S1}
T {W 2.4u: stacked pull-up} 2140 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1500 0 0 {name=M44 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {lab_pin.sym} 2620 1470 0 1 {name=l177 lab=SB_P}
C {lab_pin.sym} 2620 1530 0 1 {name=l178 lab=S2B}
C {lab_pin.sym} 2620 1500 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 2580 1500 0 0 {name=l180 lab=CKP}
T {W 2.4u: stacked pull-up} 2660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1500 0 0 {name=M45 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3140 1470 0 1 {name=l181 lab=S2B}
C {lab_pin.sym} 3140 1530 0 1 {name=l182 lab=SB_N}
C {lab_pin.sym} 3140 1500 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 3100 1500 0 0 {name=l184 lab=CKN}
T {W 1.2u: toggles at 1.92 GHz at slow} 3180 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1500 0 0 {name=M46 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3660 1470 0 1 {name=l185 lab=SB_N}
C {lab_pin.sym} 3660 1530 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 3660 1500 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 3620 1500 0 0 {name=l188 lab=S1}
T {W 1.2u: toggles at 1.92 GHz at slow} 3700 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1770 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 20 1830 0 1 {name=l190 lab=SC_P}
C {lab_pin.sym} 20 1800 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l192 lab=S2B}
T {W 1u: clocked keeper} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 540 1770 0 1 {name=l193 lab=SC_P}
C {lab_pin.sym} 540 1830 0 1 {name=l194 lab=S2}
C {lab_pin.sym} 540 1800 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 500 1800 0 0 {name=l196 lab=CKN}
T {W 1u: clocked keeper} 580 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1800 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1060 1770 0 1 {name=l197 lab=S2}
C {lab_pin.sym} 1060 1830 0 1 {name=l198 lab=SC_N}
C {lab_pin.sym} 1060 1800 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1020 1800 0 0 {name=l200 lab=CKP}
T {W 0.5u: clocked keeper, no contention} 1100 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1800 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1580 1770 0 1 {name=l201 lab=SC_N}
C {lab_pin.sym} 1580 1830 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 1580 1800 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1540 1800 0 0 {name=l204 lab=S2B}
T {W 0.5u: clocked keeper, no contention} 1620 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1800 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2100 1770 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 2100 1830 0 1 {name=l206 lab=SD_P}
C {lab_pin.sym} 2100 1800 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 2060 1800 0 0 {name=l208 lab=S2}
T {W 1u: clocked keeper} 2140 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1800 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 1770 0 1 {name=l209 lab=SD_P}
C {lab_pin.sym} 2620 1830 0 1 {name=l210 lab=S2B}
C {lab_pin.sym} 2620 1800 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 2580 1800 0 0 {name=l212 lab=CKN}
T {W 1u: clocked keeper} 2660 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 1800 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3140 1770 0 1 {name=l213 lab=S2B}
C {lab_pin.sym} 3140 1830 0 1 {name=l214 lab=SD_N}
C {lab_pin.sym} 3140 1800 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 3100 1800 0 0 {name=l216 lab=CKP}
T {W 0.5u: clocked keeper, no contention} 3180 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 1800 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3660 1770 0 1 {name=l217 lab=SD_N}
C {lab_pin.sym} 3660 1830 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 3660 1800 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 3620 1800 0 0 {name=l220 lab=S2}
T {W 0.5u: clocked keeper, no contention} 3700 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 2070 0 1 {name=l221 lab=S1}
C {lab_pin.sym} 20 2130 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 20 2100 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} -20 2100 0 0 {name=l224 lab=ENB}
T {W 0.6u: overrides keeper stack at reset} 60 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2100 0 0 {name=M56 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 540 2070 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 540 2130 0 1 {name=l226 lab=S1B}
C {lab_pin.sym} 540 2100 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 500 2100 0 0 {name=l228 lab=EN}
T {W 1.2u: overrides keeper stack at reset} 580 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2100 0 0 {name=M57 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1060 2070 0 1 {name=l229 lab=IX}
C {lab_pin.sym} 1060 2130 0 1 {name=l230 lab=IM}
C {lab_pin.sym} 1060 2100 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1020 2100 0 0 {name=l232 lab=S1}
T {W 1.2u: sharp phase edges at slow} 1100 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2100 0 0 {name=M58 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1580 2070 0 1 {name=l233 lab=IM}
C {lab_pin.sym} 1580 2130 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 1580 2100 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1540 2100 0 0 {name=l236 lab=EN}
T {W 1.2u: sharp phase edges at slow} 1620 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2100 0 0 {name=M59 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2100 2070 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 2100 2130 0 1 {name=l238 lab=IX}
C {lab_pin.sym} 2100 2100 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 2060 2100 0 0 {name=l240 lab=S1}
T {W 1.2u: sharp phase edges at slow} 2140 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2100 0 0 {name=M60 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2620 2070 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 2620 2130 0 1 {name=l242 lab=IX}
C {lab_pin.sym} 2620 2100 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 2580 2100 0 0 {name=l244 lab=EN}
T {W 1.2u: sharp phase edges at slow} 2660 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2100 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3140 2070 0 1 {name=l245 lab=I}
C {lab_pin.sym} 3140 2130 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 3140 2100 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 3100 2100 0 0 {name=l248 lab=IX}
T {W 2u: wire, one RC gap and one NAND3 input} 3180 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 2100 0 0 {name=M62 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 3660 2070 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 3660 2130 0 1 {name=l250 lab=I}
C {lab_pin.sym} 3660 2100 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 3620 2100 0 0 {name=l252 lab=IX}
T {W 4u: equal rise and fall} 3700 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M63 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 20 2370 0 1 {name=l253 lab=IBX}
C {lab_pin.sym} 20 2430 0 1 {name=l254 lab=IBM}
C {lab_pin.sym} 20 2400 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} -20 2400 0 0 {name=l256 lab=S1B}
T {W 1.2u: sharp phase edges at slow} 60 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=M64 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 540 2370 0 1 {name=l257 lab=IBM}
C {lab_pin.sym} 540 2430 0 1 {name=l258 lab=VSS}
C {lab_pin.sym} 540 2400 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 500 2400 0 0 {name=l260 lab=EN}
T {W 1.2u: sharp phase edges at slow} 580 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2400 0 0 {name=M65 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1060 2370 0 1 {name=l261 lab=VDD}
C {lab_pin.sym} 1060 2430 0 1 {name=l262 lab=IBX}
C {lab_pin.sym} 1060 2400 0 1 {name=l263 lab=VDD}
C {lab_pin.sym} 1020 2400 0 0 {name=l264 lab=S1B}
T {W 1.2u: sharp phase edges at slow} 1100 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2400 0 0 {name=M66 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1580 2370 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 1580 2430 0 1 {name=l266 lab=IBX}
C {lab_pin.sym} 1580 2400 0 1 {name=l267 lab=VDD}
C {lab_pin.sym} 1540 2400 0 0 {name=l268 lab=EN}
T {W 1.2u: sharp phase edges at slow} 1620 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2400 0 0 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2100 2370 0 1 {name=l269 lab=IB}
C {lab_pin.sym} 2100 2430 0 1 {name=l270 lab=VSS}
C {lab_pin.sym} 2100 2400 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 2060 2400 0 0 {name=l272 lab=IBX}
T {W 2u: wire, one RC gap and one NAND3 input} 2140 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2400 0 0 {name=M68 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2620 2370 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 2620 2430 0 1 {name=l274 lab=IB}
C {lab_pin.sym} 2620 2400 0 1 {name=l275 lab=VDD}
C {lab_pin.sym} 2580 2400 0 0 {name=l276 lab=IBX}
T {W 4u: equal rise and fall} 2660 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2400 0 0 {name=M69 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3140 2370 0 1 {name=l277 lab=QX}
C {lab_pin.sym} 3140 2430 0 1 {name=l278 lab=QM}
C {lab_pin.sym} 3140 2400 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 3100 2400 0 0 {name=l280 lab=S2}
T {W 1.2u: sharp phase edges at slow} 3180 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 2400 0 0 {name=M70 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3660 2370 0 1 {name=l281 lab=QM}
C {lab_pin.sym} 3660 2430 0 1 {name=l282 lab=VSS}
C {lab_pin.sym} 3660 2400 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 3620 2400 0 0 {name=l284 lab=EN}
T {W 1.2u: sharp phase edges at slow} 3700 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=M71 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 20 2670 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 20 2730 0 1 {name=l286 lab=QX}
C {lab_pin.sym} 20 2700 0 1 {name=l287 lab=VDD}
C {lab_pin.sym} -20 2700 0 0 {name=l288 lab=S2}
T {W 1.2u: sharp phase edges at slow} 60 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2700 0 0 {name=M72 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 540 2670 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 540 2730 0 1 {name=l290 lab=QX}
C {lab_pin.sym} 540 2700 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 500 2700 0 0 {name=l292 lab=EN}
T {W 1.2u: sharp phase edges at slow} 580 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2700 0 0 {name=M73 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1060 2670 0 1 {name=l293 lab=Q}
C {lab_pin.sym} 1060 2730 0 1 {name=l294 lab=VSS}
C {lab_pin.sym} 1060 2700 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 1020 2700 0 0 {name=l296 lab=QX}
T {W 2u: wire, one RC gap and one NAND3 input} 1100 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2700 0 0 {name=M74 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1580 2670 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 1580 2730 0 1 {name=l298 lab=Q}
C {lab_pin.sym} 1580 2700 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 1540 2700 0 0 {name=l300 lab=QX}
T {W 4u: equal rise and fall} 1620 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2700 0 0 {name=M75 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2100 2670 0 1 {name=l301 lab=QBX}
C {lab_pin.sym} 2100 2730 0 1 {name=l302 lab=QBM}
C {lab_pin.sym} 2100 2700 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 2060 2700 0 0 {name=l304 lab=S2B}
T {W 1.2u: sharp phase edges at slow} 2140 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2700 0 0 {name=M76 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 2620 2670 0 1 {name=l305 lab=QBM}
C {lab_pin.sym} 2620 2730 0 1 {name=l306 lab=VSS}
C {lab_pin.sym} 2620 2700 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 2580 2700 0 0 {name=l308 lab=EN}
T {W 1.2u: sharp phase edges at slow} 2660 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 2700 0 0 {name=M77 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3140 2670 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 3140 2730 0 1 {name=l310 lab=QBX}
C {lab_pin.sym} 3140 2700 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 3100 2700 0 0 {name=l312 lab=S2B}
T {W 1.2u: sharp phase edges at slow} 3180 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 2700 0 0 {name=M78 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 3660 2670 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 3660 2730 0 1 {name=l314 lab=QBX}
C {lab_pin.sym} 3660 2700 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 3620 2700 0 0 {name=l316 lab=EN}
T {W 1.2u: sharp phase edges at slow} 3700 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=M79 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 2970 0 1 {name=l317 lab=QB}
C {lab_pin.sym} 20 3030 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 20 3000 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} -20 3000 0 0 {name=l320 lab=QBX}
T {W 2u: wire, one RC gap and one NAND3 input} 60 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3000 0 0 {name=M80 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 540 2970 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 540 3030 0 1 {name=l322 lab=QB}
C {lab_pin.sym} 540 3000 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 500 3000 0 0 {name=l324 lab=QBX}
T {W 4u: equal rise and fall} 580 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3000 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 2970 0 1 {name=l325 lab=I}
C {lab_pin.sym} 1040 3030 0 1 {name=l326 lab=VSS}
T {route to two drivers} 1100 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1560 3000 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1560 2970 0 1 {name=l327 lab=IB}
C {lab_pin.sym} 1560 3030 0 1 {name=l328 lab=VSS}
T {route to two drivers} 1620 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2080 3000 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2080 2970 0 1 {name=l329 lab=Q}
C {lab_pin.sym} 2080 3030 0 1 {name=l330 lab=VSS}
T {route to two drivers} 2140 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 3000 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 2970 0 1 {name=l331 lab=QB}
C {lab_pin.sym} 2600 3030 0 1 {name=l332 lab=VSS}
T {route to two drivers} 2660 3040 0 0 0.2 0.2 {}
