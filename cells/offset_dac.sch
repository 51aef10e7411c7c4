v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 80 0 0 {name=p3 lab=D0}
C {ipin.sym} 0 120 0 0 {name=p4 lab=D1}
C {ipin.sym} 0 160 0 0 {name=p5 lab=D2}
C {ipin.sym} 0 200 0 0 {name=p6 lab=D3}
C {ipin.sym} 0 240 0 0 {name=p7 lab=D4}
C {ipin.sym} 0 280 0 0 {name=p8 lab=D5}
C {iopin.sym} 0 320 0 0 {name=p9 lab=IREF}
C {opin.sym} 0 360 0 0 {name=p10 lab=OUTP}
C {opin.sym} 0 400 0 0 {name=p11 lab=OUTN}
C {ipin.sym} 0 440 0 0 {name=p12 lab=EN}
C {ipin.sym} 0 480 0 0 {name=p13 lab=MUTE}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIEn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VSS}
T {minimum logic inverter} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=MIEp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 900 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 860 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 900 30 0 1 {name=l7 lab=ENB}
C {lab_pin.sym} 900 0 0 1 {name=l8 lab=VDD}
T {W 2x nmos: equal edges} 970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1380 -30 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 1340 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 1380 30 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} 1380 0 0 1 {name=l12 lab=VDD}
T {EN low: opens the IREF path, pmos half of the gate} 1450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 0 0 0 {name=MR l=5u w=65u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.3p ad=14.3p ps=80.2u pd=80.2u}
C {lab_pin.sym} 1860 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 1860 30 0 1 {name=l15 lab=VBP}
C {lab_pin.sym} 1860 0 0 1 {name=l16 lab=VDD}
T {ref W/L 130x unit at L 5u: step 3.3 mV at tt} 1930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 0 0 0 {name=MU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2340 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 2300 0 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 2340 30 0 1 {name=l19 lab=VBP}
C {lab_pin.sym} 2340 0 0 1 {name=l20 lab=VDD}
T {EN low: sources off} 2410 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MI0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2820 -30 0 1 {name=l21 lab=DB0}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=D0}
C {lab_pin.sym} 2820 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l24 lab=VSS}
T {minimum logic inverter} 2890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=MI0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 190 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 380 220 0 0 {name=l26 lab=D0}
C {lab_pin.sym} 420 250 0 1 {name=l27 lab=DB0}
C {lab_pin.sym} 420 220 0 1 {name=l28 lab=VDD}
T {W 2x nmos: equal edges} 490 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 220 0 0 {name=MC0 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 900 190 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 860 220 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 900 250 0 1 {name=l31 lab=T0}
C {lab_pin.sym} 900 220 0 1 {name=l32 lab=VDD}
T {1 unit of 10 um2: DNL sigma below 0.1 LSB} 970 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 220 0 0 {name=MSN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1380 190 0 1 {name=l33 lab=T0}
C {lab_pin.sym} 1340 220 0 0 {name=l34 lab=DB0}
C {lab_pin.sym} 1380 250 0 1 {name=l35 lab=OUTN}
C {lab_pin.sym} 1380 220 0 1 {name=l36 lab=VDD}
T {D high: current to OUTN} 1450 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 220 0 0 {name=MSP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1860 190 0 1 {name=l37 lab=T0}
C {lab_pin.sym} 1820 220 0 0 {name=l38 lab=D0}
C {lab_pin.sym} 1860 250 0 1 {name=l39 lab=OUTP}
C {lab_pin.sym} 1860 220 0 1 {name=l40 lab=VDD}
T {D low: current to OUTP} 1930 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 220 0 0 {name=MI1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2340 190 0 1 {name=l41 lab=DB1}
C {lab_pin.sym} 2300 220 0 0 {name=l42 lab=D1}
C {lab_pin.sym} 2340 250 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 2340 220 0 1 {name=l44 lab=VSS}
T {minimum logic inverter} 2410 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 220 0 0 {name=MI1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 190 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2780 220 0 0 {name=l46 lab=D1}
C {lab_pin.sym} 2820 250 0 1 {name=l47 lab=DB1}
C {lab_pin.sym} 2820 220 0 1 {name=l48 lab=VDD}
T {W 2x nmos: equal edges} 2890 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 440 0 0 {name=MC1 l=10u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.53p ps=4.06u pd=4.06u}
C {lab_pin.sym} 420 410 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 380 440 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 420 470 0 1 {name=l51 lab=T1}
C {lab_pin.sym} 420 440 0 1 {name=l52 lab=VDD}
T {2 units of 10 um2: DNL sigma below 0.1 LSB} 490 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 440 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 900 410 0 1 {name=l53 lab=T1}
C {lab_pin.sym} 860 440 0 0 {name=l54 lab=DB1}
C {lab_pin.sym} 900 470 0 1 {name=l55 lab=OUTN}
C {lab_pin.sym} 900 440 0 1 {name=l56 lab=VDD}
T {D high: current to OUTN} 970 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 440 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1380 410 0 1 {name=l57 lab=T1}
C {lab_pin.sym} 1340 440 0 0 {name=l58 lab=D1}
C {lab_pin.sym} 1380 470 0 1 {name=l59 lab=OUTP}
C {lab_pin.sym} 1380 440 0 1 {name=l60 lab=VDD}
T {D low: current to OUTP} 1450 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 440 0 0 {name=MI2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1860 410 0 1 {name=l61 lab=DB2}
C {lab_pin.sym} 1820 440 0 0 {name=l62 lab=D2}
C {lab_pin.sym} 1860 470 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1860 440 0 1 {name=l64 lab=VSS}
T {minimum logic inverter} 1930 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 440 0 0 {name=MI2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2340 410 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2300 440 0 0 {name=l66 lab=D2}
C {lab_pin.sym} 2340 470 0 1 {name=l67 lab=DB2}
C {lab_pin.sym} 2340 440 0 1 {name=l68 lab=VDD}
T {W 2x nmos: equal edges} 2410 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 440 0 0 {name=MC2 l=10u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.91p ad=0.91p ps=6.82u pd=6.82u}
C {lab_pin.sym} 2820 410 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2780 440 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 2820 470 0 1 {name=l71 lab=T2}
C {lab_pin.sym} 2820 440 0 1 {name=l72 lab=VDD}
T {4 units of 10 um2: DNL sigma below 0.1 LSB} 2890 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 660 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 630 0 1 {name=l73 lab=T2}
C {lab_pin.sym} 380 660 0 0 {name=l74 lab=DB2}
C {lab_pin.sym} 420 690 0 1 {name=l75 lab=OUTN}
C {lab_pin.sym} 420 660 0 1 {name=l76 lab=VDD}
T {D high: current to OUTN} 490 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 660 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 900 630 0 1 {name=l77 lab=T2}
C {lab_pin.sym} 860 660 0 0 {name=l78 lab=D2}
C {lab_pin.sym} 900 690 0 1 {name=l79 lab=OUTP}
C {lab_pin.sym} 900 660 0 1 {name=l80 lab=VDD}
T {D low: current to OUTP} 970 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 660 0 0 {name=MI3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1380 630 0 1 {name=l81 lab=DB3}
C {lab_pin.sym} 1340 660 0 0 {name=l82 lab=D3}
C {lab_pin.sym} 1380 690 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1380 660 0 1 {name=l84 lab=VSS}
T {minimum logic inverter} 1450 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 660 0 0 {name=MI3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1860 630 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1820 660 0 0 {name=l86 lab=D3}
C {lab_pin.sym} 1860 690 0 1 {name=l87 lab=DB3}
C {lab_pin.sym} 1860 660 0 1 {name=l88 lab=VDD}
T {W 2x nmos: equal edges} 1930 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 660 0 0 {name=MC3 l=10u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.67p ad=1.67p ps=12.34u pd=12.34u}
C {lab_pin.sym} 2340 630 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2300 660 0 0 {name=l90 lab=VBP}
C {lab_pin.sym} 2340 690 0 1 {name=l91 lab=T3}
C {lab_pin.sym} 2340 660 0 1 {name=l92 lab=VDD}
T {8 units of 10 um2: DNL sigma below 0.1 LSB} 2410 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 660 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 630 0 1 {name=l93 lab=T3}
C {lab_pin.sym} 2780 660 0 0 {name=l94 lab=DB3}
C {lab_pin.sym} 2820 690 0 1 {name=l95 lab=OUTN}
C {lab_pin.sym} 2820 660 0 1 {name=l96 lab=VDD}
T {D high: current to OUTN} 2890 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 880 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 850 0 1 {name=l97 lab=T3}
C {lab_pin.sym} 380 880 0 0 {name=l98 lab=D3}
C {lab_pin.sym} 420 910 0 1 {name=l99 lab=OUTP}
C {lab_pin.sym} 420 880 0 1 {name=l100 lab=VDD}
T {D low: current to OUTP} 490 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 880 0 0 {name=MI4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 900 850 0 1 {name=l101 lab=DB4}
C {lab_pin.sym} 860 880 0 0 {name=l102 lab=D4}
C {lab_pin.sym} 900 910 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 900 880 0 1 {name=l104 lab=VSS}
T {minimum logic inverter} 970 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 880 0 0 {name=MI4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1380 850 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1340 880 0 0 {name=l106 lab=D4}
C {lab_pin.sym} 1380 910 0 1 {name=l107 lab=DB4}
C {lab_pin.sym} 1380 880 0 1 {name=l108 lab=VDD}
T {W 2x nmos: equal edges} 1450 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 880 0 0 {name=MC4 l=10u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.19p ad=3.19p ps=23.38u pd=23.38u}
C {lab_pin.sym} 1860 850 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1820 880 0 0 {name=l110 lab=VBP}
C {lab_pin.sym} 1860 910 0 1 {name=l111 lab=T4}
C {lab_pin.sym} 1860 880 0 1 {name=l112 lab=VDD}
T {16 units of 10 um2: DNL sigma below 0.1 LSB} 1930 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 880 0 0 {name=MSN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2340 850 0 1 {name=l113 lab=T4}
C {lab_pin.sym} 2300 880 0 0 {name=l114 lab=DB4}
C {lab_pin.sym} 2340 910 0 1 {name=l115 lab=OUTN}
C {lab_pin.sym} 2340 880 0 1 {name=l116 lab=VDD}
T {D high: current to OUTN} 2410 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 880 0 0 {name=MSP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 850 0 1 {name=l117 lab=T4}
C {lab_pin.sym} 2780 880 0 0 {name=l118 lab=D4}
C {lab_pin.sym} 2820 910 0 1 {name=l119 lab=OUTP}
C {lab_pin.sym} 2820 880 0 1 {name=l120 lab=VDD}
T {D low: current to OUTP} 2890 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MI5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1070 0 1 {name=l121 lab=DB5}
C {lab_pin.sym} 380 1100 0 0 {name=l122 lab=D5}
C {lab_pin.sym} 420 1130 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 420 1100 0 1 {name=l124 lab=VSS}
T {minimum logic inverter} 490 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1100 0 0 {name=MI5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 900 1070 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 860 1100 0 0 {name=l126 lab=D5}
C {lab_pin.sym} 900 1130 0 1 {name=l127 lab=DB5}
C {lab_pin.sym} 900 1100 0 1 {name=l128 lab=VDD}
T {W 2x nmos: equal edges} 970 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1100 0 0 {name=MC5 l=10u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.23p ad=6.23p ps=45.46u pd=45.46u}
C {lab_pin.sym} 1380 1070 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1340 1100 0 0 {name=l130 lab=VBP}
C {lab_pin.sym} 1380 1130 0 1 {name=l131 lab=T5}
C {lab_pin.sym} 1380 1100 0 1 {name=l132 lab=VDD}
T {32 units of 10 um2: DNL sigma below 0.1 LSB} 1450 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1100 0 0 {name=MSN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1860 1070 0 1 {name=l133 lab=T5}
C {lab_pin.sym} 1820 1100 0 0 {name=l134 lab=DB5}
C {lab_pin.sym} 1860 1130 0 1 {name=l135 lab=OUTN}
C {lab_pin.sym} 1860 1100 0 1 {name=l136 lab=VDD}
T {D high: current to OUTN} 1930 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 1100 0 0 {name=MSP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2340 1070 0 1 {name=l137 lab=T5}
C {lab_pin.sym} 2300 1100 0 0 {name=l138 lab=D5}
C {lab_pin.sym} 2340 1130 0 1 {name=l139 lab=OUTP}
C {lab_pin.sym} 2340 1100 0 1 {name=l140 lab=VDD}
T {D low: current to OUTP} 2410 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1100 0 0 {name=CWB model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2800 1070 0 0 {name=l141 lab=VBP}
C {lab_pin.sym} 2800 1130 0 0 {name=l142 lab=VSS}
T {gate line across the array} 2890 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1320 0 0 {name=MCH l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 1290 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 380 1320 0 0 {name=l144 lab=VBP}
C {lab_pin.sym} 420 1350 0 1 {name=l145 lab=TH}
C {lab_pin.sym} 420 1320 0 1 {name=l146 lab=VDD}
T {one unit into OUTN: half LSB shift after the search} 490 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1320 0 0 {name=MSH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 900 1290 0 1 {name=l147 lab=TH}
C {lab_pin.sym} 860 1320 0 0 {name=l148 lab=MUTE}
C {lab_pin.sym} 900 1350 0 1 {name=l149 lab=OUTN}
C {lab_pin.sym} 900 1320 0 1 {name=l150 lab=VDD}
T {MUTE low: on after the search, same size as the steering switches} 970 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1320 0 0 {name=MDH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1380 1290 0 1 {name=l151 lab=TH}
C {lab_pin.sym} 1340 1320 0 0 {name=l152 lab=MUTE}
C {lab_pin.sym} 1380 1350 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1380 1320 0 1 {name=l154 lab=VSS}
T {MUTE high: half unit to VSS during the search, so its source stays saturated} 1450 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1320 0 0 {name=MSn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1860 1290 0 1 {name=l155 lab=VBP}
C {lab_pin.sym} 1820 1320 0 0 {name=l156 lab=EN}
C {lab_pin.sym} 1860 1350 0 1 {name=l157 lab=IREF}
C {lab_pin.sym} 1860 1320 0 1 {name=l158 lab=VSS}
T {nmos half of the enable gate: passes VBP, 0.6 V at slow, with its gate at VDD} 1930 1310 0 0 0.2 0.2 {}
