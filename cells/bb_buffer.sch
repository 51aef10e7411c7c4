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
C {opin.sym} 0 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} 0 200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 0 240 0 0 {name=p7 lab=SUMP}
C {iopin.sym} 0 280 0 0 {name=p8 lab=SUMN}
C {ipin.sym} 0 320 0 0 {name=p9 lab=VBN}
C {ipin.sym} 0 360 0 0 {name=p10 lab=MUTE}
C {ipin.sym} 0 400 0 0 {name=p11 lab=FAST}
C {ipin.sym} 0 440 0 0 {name=p12 lab=EN}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=MIFn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1380 -30 0 1 {name=l9 lab=FASTB}
C {lab_pin.sym} 1340 0 0 0 {name=l10 lab=FAST}
C {lab_pin.sym} 1380 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1380 0 0 1 {name=l12 lab=VSS}
T {minimum logic inverter} 1450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 0 0 0 {name=MIFp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1860 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1820 0 0 0 {name=l14 lab=FAST}
C {lab_pin.sym} 1860 30 0 1 {name=l15 lab=FASTB}
C {lab_pin.sym} 1860 0 0 1 {name=l16 lab=VDD}
T {W 2x nmos: equal edges} 1930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 0 0 0 {name=MIMn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2340 -30 0 1 {name=l17 lab=MUTEB}
C {lab_pin.sym} 2300 0 0 0 {name=l18 lab=MUTE}
C {lab_pin.sym} 2340 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 2340 0 0 1 {name=l20 lab=VSS}
T {minimum logic inverter} 2410 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MIMp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l22 lab=MUTE}
C {lab_pin.sym} 2820 30 0 1 {name=l23 lab=MUTEB}
C {lab_pin.sym} 2820 0 0 1 {name=l24 lab=VDD}
T {W 2x nmos: equal edges} 2890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 220 0 0 {name=MH l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.02p ad=10.02p ps=57.34u pd=57.34u}
C {lab_pin.sym} 420 190 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 380 220 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 420 250 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 420 220 0 1 {name=l28 lab=VDD}
T {W 48u: 16 mV drop at tt, shared so it degenerates CM only} 490 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 220 0 0 {name=MPP l=0.3u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=38.28p ad=38.28p ps=210.4u pd=210.4u}
C {lab_pin.sym} 900 190 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 860 220 0 0 {name=l30 lab=SUMP}
C {lab_pin.sym} 900 250 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 900 220 0 1 {name=l32 lab=VDD}
T {W 192u L 0.3u: gm 3 mS in moderate inversion} 970 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 220 0 0 {name=MNP l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.954p ad=0.954p ps=6.46u pd=6.46u}
C {lab_pin.sym} 1380 190 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 1340 220 0 0 {name=l34 lab=GNP}
C {lab_pin.sym} 1380 250 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1380 220 0 1 {name=l36 lab=VSS}
T {W 3.6u L 0.13u: 1.8x the VBN diode, 180 uA} 1450 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1840 220 0 0 {name=RFP w=1u l=74.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 190 0 0 {name=l37 lab=OUTP}
C {lab_pin.sym} 1840 250 0 0 {name=l38 lab=SUMP}
T {Rf: gain 2.8 over Rin plus 2k source} 1930 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2320 220 0 0 {name=CFP model=cap_cmim w=20.1u l=20.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2320 190 0 0 {name=l39 lab=OUTP}
C {lab_pin.sym} 2320 250 0 0 {name=l40 lab=SUMP}
T {Cf 0.61p: second pole 15 MHz with Rf and the loop} 2410 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 220 0 0 {name=RIP w=1u l=11.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 190 0 0 {name=l41 lab=XP}
C {lab_pin.sym} 2800 250 0 0 {name=l42 lab=SUMP}
T {Rin 3k: with the 2k source sets gain} 2890 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 440 0 0 {name=CIP model=cap_cmim w=103u l=103u m=2 spiceprefix=X}
C {lab_pin.sym} 400 410 0 0 {name=l43 lab=XP}
C {lab_pin.sym} 400 470 0 0 {name=l44 lab=YP}
T {Cin 32p: 1 MHz high-pass with 5k, bottom plate toward the B node, crossed for a noninverting gain} 490 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 440 0 0 {name=CGP model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {lab_pin.sym} 880 410 0 0 {name=l45 lab=SUMP}
C {lab_pin.sym} 880 470 0 0 {name=l46 lab=GNP}
T {Cg 1p: Rb Cg 100 ns, so DAC steps at the strobe and settled agree} 970 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 440 0 0 {name=RBP w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 410 0 0 {name=l47 lab=VBN}
C {lab_pin.sym} 1360 470 0 0 {name=l48 lab=GNP}
T {Rb 100k: nmos path corner 1.6 MHz} 1450 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 440 0 0 {name=MDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1860 410 0 1 {name=l49 lab=GNP}
C {lab_pin.sym} 1820 440 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 1860 470 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1860 440 0 1 {name=l52 lab=VSS}
T {EN low: nmos gate to VSS} 1930 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 440 0 0 {name=MFBPn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2340 410 0 1 {name=l53 lab=VBN}
C {lab_pin.sym} 2300 440 0 0 {name=l54 lab=FAST}
C {lab_pin.sym} 2340 470 0 1 {name=l55 lab=GNP}
C {lab_pin.sym} 2340 440 0 1 {name=l56 lab=VSS}
T {FAST: shorts Rb, 1 pF in 5 ns} 2410 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 440 0 0 {name=MFBPp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 410 0 1 {name=l57 lab=GNP}
C {lab_pin.sym} 2780 440 0 0 {name=l58 lab=FASTB}
C {lab_pin.sym} 2820 470 0 1 {name=l59 lab=VBN}
C {lab_pin.sym} 2820 440 0 1 {name=l60 lab=VBN}
T {well on the switched node: no body effect at mid-rail} 2890 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 660 0 0 {name=MFXPn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 420 630 0 1 {name=l61 lab=XP}
C {lab_pin.sym} 380 660 0 0 {name=l62 lab=FAST}
C {lab_pin.sym} 420 690 0 1 {name=l63 lab=SUMR}
C {lab_pin.sym} 420 660 0 1 {name=l64 lab=VSS}
T {W 8u: charges Cin well inside FAST at slow, small release kick} 490 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 660 0 0 {name=MFXPp l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.28p ad=7.28p ps=41.82u pd=41.82u}
C {lab_pin.sym} 900 630 0 1 {name=l65 lab=SUMR}
C {lab_pin.sym} 860 660 0 0 {name=l66 lab=FASTB}
C {lab_pin.sym} 900 690 0 1 {name=l67 lab=XP}
C {lab_pin.sym} 900 660 0 1 {name=l68 lab=SUMR}
T {W 32u, well on the switched node: the precharge path at slow, where the NMOS is off at mid-rail} 970 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 660 0 0 {name=MFIP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1380 630 0 1 {name=l69 lab=INN}
C {lab_pin.sym} 1340 660 0 0 {name=l70 lab=FAST}
C {lab_pin.sym} 1380 690 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1380 660 0 1 {name=l72 lab=VSS}
T {FAST: B node clamp, 60 ohm at slow} 1450 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 660 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1840 630 0 0 {name=l73 lab=SUMP}
C {lab_pin.sym} 1840 690 0 0 {name=l74 lab=VSS}
T {SUM wire to the DAC} 1930 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 660 0 0 {name=MPN l=0.3u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=38.28p ad=38.28p ps=210.4u pd=210.4u}
C {lab_pin.sym} 2340 630 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 2300 660 0 0 {name=l76 lab=SUMN}
C {lab_pin.sym} 2340 690 0 1 {name=l77 lab=OUTN}
C {lab_pin.sym} 2340 660 0 1 {name=l78 lab=VDD}
T {W 192u L 0.3u: gm 3 mS in moderate inversion} 2410 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 660 0 0 {name=MNN l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.954p ad=0.954p ps=6.46u pd=6.46u}
C {lab_pin.sym} 2820 630 0 1 {name=l79 lab=OUTN}
C {lab_pin.sym} 2780 660 0 0 {name=l80 lab=GNN}
C {lab_pin.sym} 2820 690 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2820 660 0 1 {name=l82 lab=VSS}
T {W 3.6u L 0.13u: 1.8x the VBN diode, 180 uA} 2890 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 880 0 0 {name=RFN w=1u l=74.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 850 0 0 {name=l83 lab=OUTN}
C {lab_pin.sym} 400 910 0 0 {name=l84 lab=SUMN}
T {Rf: gain 2.8 over Rin plus 2k source} 490 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 880 880 0 0 {name=CFN model=cap_cmim w=20.1u l=20.1u m=1 spiceprefix=X}
C {lab_pin.sym} 880 850 0 0 {name=l85 lab=OUTN}
C {lab_pin.sym} 880 910 0 0 {name=l86 lab=SUMN}
T {Cf 0.61p: second pole 15 MHz with Rf and the loop} 970 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 880 0 0 {name=RIN w=1u l=11.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 850 0 0 {name=l87 lab=XN}
C {lab_pin.sym} 1360 910 0 0 {name=l88 lab=SUMN}
T {Rin 3k: with the 2k source sets gain} 1450 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1840 880 0 0 {name=CIN model=cap_cmim w=103u l=103u m=2 spiceprefix=X}
C {lab_pin.sym} 1840 850 0 0 {name=l89 lab=XN}
C {lab_pin.sym} 1840 910 0 0 {name=l90 lab=YN}
T {Cin 32p: 1 MHz high-pass with 5k, bottom plate toward the B node, crossed for a noninverting gain} 1930 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2320 880 0 0 {name=CGN model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2320 850 0 0 {name=l91 lab=SUMN}
C {lab_pin.sym} 2320 910 0 0 {name=l92 lab=GNN}
T {Cg 1p: Rb Cg 100 ns, so DAC steps at the strobe and settled agree} 2410 920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 880 0 0 {name=RBN w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 850 0 0 {name=l93 lab=VBN}
C {lab_pin.sym} 2800 910 0 0 {name=l94 lab=GNN}
T {Rb 100k: nmos path corner 1.6 MHz} 2890 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1070 0 1 {name=l95 lab=GNN}
C {lab_pin.sym} 380 1100 0 0 {name=l96 lab=ENB}
C {lab_pin.sym} 420 1130 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 420 1100 0 1 {name=l98 lab=VSS}
T {EN low: nmos gate to VSS} 490 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1100 0 0 {name=MFBNn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 900 1070 0 1 {name=l99 lab=VBN}
C {lab_pin.sym} 860 1100 0 0 {name=l100 lab=FAST}
C {lab_pin.sym} 900 1130 0 1 {name=l101 lab=GNN}
C {lab_pin.sym} 900 1100 0 1 {name=l102 lab=VSS}
T {FAST: shorts Rb, 1 pF in 5 ns} 970 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1100 0 0 {name=MFBNp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1380 1070 0 1 {name=l103 lab=GNN}
C {lab_pin.sym} 1340 1100 0 0 {name=l104 lab=FASTB}
C {lab_pin.sym} 1380 1130 0 1 {name=l105 lab=VBN}
C {lab_pin.sym} 1380 1100 0 1 {name=l106 lab=VBN}
T {well on the switched node: no body effect at mid-rail} 1450 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1100 0 0 {name=MFXNn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1860 1070 0 1 {name=l107 lab=XN}
C {lab_pin.sym} 1820 1100 0 0 {name=l108 lab=FAST}
C {lab_pin.sym} 1860 1130 0 1 {name=l109 lab=SUMR}
C {lab_pin.sym} 1860 1100 0 1 {name=l110 lab=VSS}
T {W 8u: charges Cin well inside FAST at slow, small release kick} 1930 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 1100 0 0 {name=MFXNp l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.28p ad=7.28p ps=41.82u pd=41.82u}
C {lab_pin.sym} 2340 1070 0 1 {name=l111 lab=SUMR}
C {lab_pin.sym} 2300 1100 0 0 {name=l112 lab=FASTB}
C {lab_pin.sym} 2340 1130 0 1 {name=l113 lab=XN}
C {lab_pin.sym} 2340 1100 0 1 {name=l114 lab=SUMR}
T {W 32u, well on the switched node: the precharge path at slow, where the NMOS is off at mid-rail} 2410 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1100 0 0 {name=MFIN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 2820 1070 0 1 {name=l115 lab=INP}
C {lab_pin.sym} 2780 1100 0 0 {name=l116 lab=FAST}
C {lab_pin.sym} 2820 1130 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2820 1100 0 1 {name=l118 lab=VSS}
T {FAST: B node clamp, 60 ohm at slow} 2890 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1320 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 1290 0 0 {name=l119 lab=SUMN}
C {lab_pin.sym} 400 1350 0 0 {name=l120 lab=VSS}
T {SUM wire to the DAC} 490 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1320 0 0 {name=MHR l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {lab_pin.sym} 900 1290 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 860 1320 0 0 {name=l122 lab=ENB}
C {lab_pin.sym} 900 1350 0 1 {name=l123 lab=VDDR}
C {lab_pin.sym} 900 1320 0 1 {name=l124 lab=VDD}
T {half of MH: same drop as the two halves see} 970 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1320 0 0 {name=MPR l=0.3u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=38.28p ad=38.28p ps=210.4u pd=210.4u}
C {lab_pin.sym} 1380 1290 0 1 {name=l125 lab=VDDR}
C {lab_pin.sym} 1340 1320 0 0 {name=l126 lab=SUMR}
C {lab_pin.sym} 1380 1350 0 1 {name=l127 lab=SUMR}
C {lab_pin.sym} 1380 1320 0 1 {name=l128 lab=VDD}
T {copy of MPP: SUM level within 3 mV} 1450 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1320 0 0 {name=MNR l=0.13u w=3.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.861p ad=0.861p ps=5.935u pd=5.935u}
C {lab_pin.sym} 1860 1290 0 1 {name=l129 lab=SUMR}
C {lab_pin.sym} 1820 1320 0 0 {name=l130 lab=GR}
C {lab_pin.sym} 1860 1350 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1860 1320 0 1 {name=l132 lab=VSS}
T {W 3.25u: SUMR within 2.5 mV of SUM at tt, slow and fast, as Rf carries the CMFB current; on only during FAST} 1930 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1320 0 0 {name=MGRn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2340 1290 0 1 {name=l133 lab=VBN}
C {lab_pin.sym} 2300 1320 0 0 {name=l134 lab=FAST}
C {lab_pin.sym} 2340 1350 0 1 {name=l135 lab=GR}
C {lab_pin.sym} 2340 1320 0 1 {name=l136 lab=VSS}
T {replica bias during FAST} 2410 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1320 0 0 {name=MGRp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 1290 0 1 {name=l137 lab=GR}
C {lab_pin.sym} 2780 1320 0 0 {name=l138 lab=FASTB}
C {lab_pin.sym} 2820 1350 0 1 {name=l139 lab=VBN}
C {lab_pin.sym} 2820 1320 0 1 {name=l140 lab=VBN}
T {well on the switched node: no body effect at mid-rail} 2890 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1540 0 0 {name=MGD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1510 0 1 {name=l141 lab=GR}
C {lab_pin.sym} 380 1540 0 0 {name=l142 lab=FASTB}
C {lab_pin.sym} 420 1570 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 420 1540 0 1 {name=l144 lab=VSS}
T {replica off after FAST} 490 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 1540 0 0 {name=CWR model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 880 1510 0 0 {name=l145 lab=SUMR}
C {lab_pin.sym} 880 1570 0 0 {name=l146 lab=VSS}
T {replica wire to both X nodes} 970 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1540 0 0 {name=RCP w=0.5u l=390u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1510 0 0 {name=l147 lab=OUTP}
C {lab_pin.sym} 1360 1570 0 0 {name=l148 lab=CMS}
T {CM sense 200k: light DM load} 1450 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1840 1540 0 0 {name=RCN w=0.5u l=390u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 1510 0 0 {name=l149 lab=OUTN}
C {lab_pin.sym} 1840 1570 0 0 {name=l150 lab=CMS}
T {CM sense 200k: light DM load} 1930 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2320 1540 0 0 {name=CSP model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2320 1510 0 0 {name=l151 lab=OUTP}
C {lab_pin.sym} 2320 1570 0 0 {name=l152 lab=CMS}
T {Cs 50f: zero on the sense pole, CM loop 43 to 82 deg} 2410 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1540 0 0 {name=CSN model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1510 0 0 {name=l153 lab=OUTN}
C {lab_pin.sym} 2800 1570 0 0 {name=l154 lab=CMS}
T {Cs 50f: zero on the sense pole, CM loop 43 to 82 deg} 2890 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1760 0 0 {name=RRT w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1730 0 0 {name=l155 lab=VDDA}
C {lab_pin.sym} 400 1790 0 0 {name=l156 lab=REF}
T {VDD/2 reference 100k} 490 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 1760 0 0 {name=RRB w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1730 0 0 {name=l157 lab=REF}
C {lab_pin.sym} 880 1790 0 0 {name=l158 lab=VSS}
T {VDD/2 reference 100k} 970 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1760 0 0 {name=MCA l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1380 1730 0 1 {name=l159 lab=CX}
C {lab_pin.sym} 1340 1760 0 0 {name=l160 lab=CMS}
C {lab_pin.sym} 1380 1790 0 1 {name=l161 lab=CT}
C {lab_pin.sym} 1380 1760 0 1 {name=l162 lab=VSS}
T {nmos pair: 0.54 V inputs at slow} 1450 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1760 0 0 {name=MCB l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1860 1730 0 1 {name=l163 lab=CY}
C {lab_pin.sym} 1820 1760 0 0 {name=l164 lab=REF}
C {lab_pin.sym} 1860 1790 0 1 {name=l165 lab=CT}
C {lab_pin.sym} 1860 1760 0 1 {name=l166 lab=VSS}
T {nmos pair: 0.54 V inputs at slow} 1930 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2320 1760 0 0 {name=RCT w=1u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2320 1730 0 0 {name=l167 lab=CT}
C {lab_pin.sym} 2320 1790 0 0 {name=l168 lab=VSS}
T {tail 18k: 10 uA at tt} 2410 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1760 0 0 {name=MCX l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2820 1730 0 1 {name=l169 lab=VDDA}
C {lab_pin.sym} 2780 1760 0 0 {name=l170 lab=CX}
C {lab_pin.sym} 2820 1790 0 1 {name=l171 lab=CX}
C {lab_pin.sym} 2820 1760 0 1 {name=l172 lab=VDD}
T {L 1u with MCP, MCN: source mirror matched by area} 2890 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1980 0 0 {name=MCP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 1950 0 1 {name=l173 lab=VDDA}
C {lab_pin.sym} 380 1980 0 0 {name=l174 lab=CX}
C {lab_pin.sym} 420 2010 0 1 {name=l175 lab=SUMP}
C {lab_pin.sym} 420 1980 0 1 {name=l176 lab=VDD}
T {2x the diode, L 1u: its mismatch reaches the output through Rf} 490 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1980 0 0 {name=MCN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 900 1950 0 1 {name=l177 lab=VDDA}
C {lab_pin.sym} 860 1980 0 0 {name=l178 lab=CX}
C {lab_pin.sym} 900 2010 0 1 {name=l179 lab=SUMN}
C {lab_pin.sym} 900 1980 0 1 {name=l180 lab=VDD}
T {2x the diode, L 1u: its mismatch reaches the output through Rf} 970 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1980 0 0 {name=MCY l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1380 1950 0 1 {name=l181 lab=VDDA}
C {lab_pin.sym} 1340 1980 0 0 {name=l182 lab=CY}
C {lab_pin.sym} 1380 2010 0 1 {name=l183 lab=CY}
C {lab_pin.sym} 1380 1980 0 1 {name=l184 lab=VDD}
T {reference side diode} 1450 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1980 0 0 {name=MCZ l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1860 1950 0 1 {name=l185 lab=VDDA}
C {lab_pin.sym} 1820 1980 0 0 {name=l186 lab=CY}
C {lab_pin.sym} 1860 2010 0 1 {name=l187 lab=CW}
C {lab_pin.sym} 1860 1980 0 1 {name=l188 lab=VDD}
T {copy to the sink side} 1930 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1980 0 0 {name=MCW l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2340 1950 0 1 {name=l189 lab=CW}
C {lab_pin.sym} 2300 1980 0 0 {name=l190 lab=CW}
C {lab_pin.sym} 2340 2010 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 2340 1980 0 1 {name=l192 lab=VSS}
T {sink diode, L 2u as MKP, MKN} 2410 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1980 0 0 {name=MKP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2820 1950 0 1 {name=l193 lab=SUMP}
C {lab_pin.sym} 2780 1980 0 0 {name=l194 lab=CW}
C {lab_pin.sym} 2820 2010 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 2820 1980 0 1 {name=l196 lab=VSS}
T {2x the diode, L 2u: largest offset term through Rf, sized by area} 2890 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MKN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 2170 0 1 {name=l197 lab=SUMN}
C {lab_pin.sym} 380 2200 0 0 {name=l198 lab=CW}
C {lab_pin.sym} 420 2230 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 420 2200 0 1 {name=l200 lab=VSS}
T {2x the diode, L 2u: largest offset term through Rf, sized by area} 490 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 2200 0 0 {name=CWINP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 880 2170 0 0 {name=l201 lab=INP}
C {lab_pin.sym} 880 2230 0 0 {name=l202 lab=VSS}
T {B node wire from the core} 970 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 2200 0 0 {name=CWINN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1360 2170 0 0 {name=l203 lab=INN}
C {lab_pin.sym} 1360 2230 0 0 {name=l204 lab=VSS}
T {B node wire from the core} 1450 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 2200 0 0 {name=CWOUTP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1840 2170 0 0 {name=l205 lab=OUTP}
C {lab_pin.sym} 1840 2230 0 0 {name=l206 lab=VSS}
T {output wire to the comparator and filter} 1930 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2320 2200 0 0 {name=CWOUTN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2320 2170 0 0 {name=l207 lab=OUTN}
C {lab_pin.sym} 2320 2230 0 0 {name=l208 lab=VSS}
T {output wire to the comparator and filter} 2410 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2200 0 0 {name=MMP l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 2820 2170 0 1 {name=l209 lab=INP}
C {lab_pin.sym} 2780 2200 0 0 {name=l210 lab=MUTE}
C {lab_pin.sym} 2820 2230 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2820 2200 0 1 {name=l212 lab=VSS}
T {MUTE: W 10u, 68 ohm at slow; holds the B node at 0 V through the search, no DC path to SUM} 2890 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 2420 0 0 {name=MMN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 2340 2390 0 1 {name=l229 lab=INN}
C {lab_pin.sym} 2300 2420 0 0 {name=l230 lab=MUTE}
C {lab_pin.sym} 2340 2450 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 2340 2420 0 1 {name=l232 lab=VSS}
T {MUTE: as MMP, for the other B node} 2410 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2420 0 0 {name=MXP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 420 2390 0 1 {name=l213 lab=YP}
C {lab_pin.sym} 380 2420 0 0 {name=l214 lab=MUTEB}
C {lab_pin.sym} 420 2450 0 1 {name=l215 lab=INN}
C {lab_pin.sym} 420 2420 0 1 {name=l216 lab=VSS}
T {series switch, W 8u: 80 ohm at slow beside Rin 3k; open in the search so Cin draws no DAC current; small gate charge at READY} 490 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2420 0 0 {name=MXN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 900 2390 0 1 {name=l217 lab=YN}
C {lab_pin.sym} 860 2420 0 0 {name=l218 lab=MUTEB}
C {lab_pin.sym} 900 2450 0 1 {name=l219 lab=INP}
C {lab_pin.sym} 900 2420 0 1 {name=l220 lab=VSS}
T {series switch, W 8u: 80 ohm at slow beside Rin 3k; open in the search so Cin draws no DAC current; small gate charge at READY} 970 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2420 0 0 {name=MFYP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1380 2390 0 1 {name=l221 lab=YP}
C {lab_pin.sym} 1340 2420 0 0 {name=l222 lab=FAST}
C {lab_pin.sym} 1380 2450 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1380 2420 0 1 {name=l224 lab=VSS}
T {FAST: W 4u, 185 ohm at slow, Cin bottom plate to 0 V in 6 ns} 1450 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 2420 0 0 {name=MFYN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1860 2390 0 1 {name=l225 lab=YN}
C {lab_pin.sym} 1820 2420 0 0 {name=l226 lab=FAST}
C {lab_pin.sym} 1860 2450 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1860 2420 0 1 {name=l228 lab=VSS}
T {FAST: W 4u, 185 ohm at slow, Cin bottom plate to 0 V in 6 ns} 1930 2410 0 0 0.2 0.2 {}
