v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 120 0 0 {name=p4 lab=INN}
C {ipin.sym} 0 160 0 0 {name=p5 lab=CLK}
C {opin.sym} 0 200 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MICn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=CLKB}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VSS}
T {clock inverter} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MICp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 900 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 900 30 0 1 {name=l7 lab=CLKB}
C {lab_pin.sym} 900 0 0 1 {name=l8 lab=VDD}
T {W 2x nmos: equal edges} 970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1380 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1340 0 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 1380 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 1380 0 0 1 {name=l12 lab=VDD}
T {tail W 1u: pair near weak inversion at fast, high integration gain} 1450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 0 0 0 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {lab_pin.sym} 1860 -30 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 1820 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 1860 30 0 1 {name=l15 lab=DP}
C {lab_pin.sym} 1860 0 0 1 {name=l16 lab=VDD}
T {pmos pair: works at 0.5 V CM at slow} 1930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 0 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {lab_pin.sym} 2340 -30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 2300 0 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 2340 30 0 1 {name=l19 lab=DN}
C {lab_pin.sym} 2340 0 0 1 {name=l20 lab=VDD}
T {24 um2 at W/L 24: offset sigma 1.5 mV, 18 um2 gave 1.7 mV} 2410 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2820 -30 0 1 {name=l21 lab=DP}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=ON}
C {lab_pin.sym} 2820 30 0 1 {name=l23 lab=OP}
C {lab_pin.sym} 2820 0 0 1 {name=l24 lab=VDD}
T {latch pmos: short for a fast regeneration} 2890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 190 0 1 {name=l25 lab=DN}
C {lab_pin.sym} 380 220 0 0 {name=l26 lab=OP}
C {lab_pin.sym} 420 250 0 1 {name=l27 lab=ON}
C {lab_pin.sym} 420 220 0 1 {name=l28 lab=VDD}
T {latch pmos: short for a fast regeneration} 490 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 220 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 900 190 0 1 {name=l29 lab=OP}
C {lab_pin.sym} 860 220 0 0 {name=l30 lab=ON}
C {lab_pin.sym} 900 250 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 900 220 0 1 {name=l32 lab=VSS}
T {latch nmos: short for a fast regeneration} 970 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 220 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1380 190 0 1 {name=l33 lab=ON}
C {lab_pin.sym} 1340 220 0 0 {name=l34 lab=OP}
C {lab_pin.sym} 1380 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1380 220 0 1 {name=l36 lab=VSS}
T {latch nmos: short for a fast regeneration} 1450 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 220 0 0 {name=MRDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1860 190 0 1 {name=l37 lab=DP}
C {lab_pin.sym} 1820 220 0 0 {name=l38 lab=CLKB}
C {lab_pin.sym} 1860 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1860 220 0 1 {name=l40 lab=VSS}
T {reset to VSS while CLK low} 1930 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 220 0 0 {name=MRDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2340 190 0 1 {name=l41 lab=DN}
C {lab_pin.sym} 2300 220 0 0 {name=l42 lab=CLKB}
C {lab_pin.sym} 2340 250 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2340 220 0 1 {name=l44 lab=VSS}
T {reset to VSS while CLK low} 2410 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 220 0 0 {name=MROP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2820 190 0 1 {name=l45 lab=OP}
C {lab_pin.sym} 2780 220 0 0 {name=l46 lab=CLKB}
C {lab_pin.sym} 2820 250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2820 220 0 1 {name=l48 lab=VSS}
T {reset to VSS while CLK low} 2890 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=MRON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 410 0 1 {name=l49 lab=ON}
C {lab_pin.sym} 380 440 0 0 {name=l50 lab=CLKB}
C {lab_pin.sym} 420 470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 420 440 0 1 {name=l52 lab=VSS}
T {reset to VSS while CLK low} 490 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 440 0 0 {name=MLQna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 900 410 0 1 {name=l53 lab=Q}
C {lab_pin.sym} 860 440 0 0 {name=l54 lab=OP}
C {lab_pin.sym} 900 470 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 900 440 0 1 {name=l56 lab=VSS}
T {NOR latch} 970 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 440 0 0 {name=MLQnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1380 410 0 1 {name=l57 lab=Q}
C {lab_pin.sym} 1340 440 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 1380 470 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1380 440 0 1 {name=l60 lab=VSS}
T {NOR latch} 1450 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 440 0 0 {name=MLQpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1860 410 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1820 440 0 0 {name=l62 lab=OP}
C {lab_pin.sym} 1860 470 0 1 {name=l63 lab=MLQM}
C {lab_pin.sym} 1860 440 0 1 {name=l64 lab=VDD}
T {NOR latch series pmos} 1930 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 440 0 0 {name=MLQpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2340 410 0 1 {name=l65 lab=MLQM}
C {lab_pin.sym} 2300 440 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 2340 470 0 1 {name=l67 lab=Q}
C {lab_pin.sym} 2340 440 0 1 {name=l68 lab=VDD}
T {NOR latch series pmos} 2410 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 440 0 0 {name=MLBna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2820 410 0 1 {name=l69 lab=QB}
C {lab_pin.sym} 2780 440 0 0 {name=l70 lab=ON}
C {lab_pin.sym} 2820 470 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2820 440 0 1 {name=l72 lab=VSS}
T {NOR latch} 2890 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MLBnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 630 0 1 {name=l73 lab=QB}
C {lab_pin.sym} 380 660 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 420 690 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 660 0 1 {name=l76 lab=VSS}
T {NOR latch} 490 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 660 0 0 {name=MLBpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 900 630 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 860 660 0 0 {name=l78 lab=ON}
C {lab_pin.sym} 900 690 0 1 {name=l79 lab=MLBM}
C {lab_pin.sym} 900 660 0 1 {name=l80 lab=VDD}
T {NOR latch series pmos} 970 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 660 0 0 {name=MLBpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1380 630 0 1 {name=l81 lab=MLBM}
C {lab_pin.sym} 1340 660 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 1380 690 0 1 {name=l83 lab=QB}
C {lab_pin.sym} 1380 660 0 1 {name=l84 lab=VDD}
T {NOR latch series pmos} 1450 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 660 0 0 {name=MOn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1860 630 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 1820 660 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 1860 690 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1860 660 0 1 {name=l88 lab=VSS}
T {output buffer} 1930 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 660 0 0 {name=MOp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2340 630 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2300 660 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 2340 690 0 1 {name=l91 lab=OUT}
C {lab_pin.sym} 2340 660 0 1 {name=l92 lab=VDD}
T {W 2x nmos: equal edges} 2410 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 660 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 630 0 0 {name=l93 lab=OUT}
C {lab_pin.sym} 2800 690 0 0 {name=l94 lab=VSS}
T {wire to the calibration logic} 2890 700 0 0 0.2 0.2 {}
