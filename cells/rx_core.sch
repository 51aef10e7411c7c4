v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 80 0 0 {name=p3 lab=RFIN}
C {ipin.sym} -300 120 0 0 {name=p4 lab=LO1}
C {ipin.sym} -300 160 0 0 {name=p5 lab=LO2}
C {ipin.sym} -300 200 0 0 {name=p6 lab=LO3}
C {ipin.sym} -300 240 0 0 {name=p7 lab=LO4}
C {iopin.sym} -300 280 0 0 {name=p8 lab=B1}
C {iopin.sym} -300 320 0 0 {name=p9 lab=B2}
C {iopin.sym} -300 360 0 0 {name=p10 lab=B3}
C {iopin.sym} -300 400 0 0 {name=p11 lab=B4}
C {ipin.sym} -300 440 0 0 {name=p12 lab=VBN}
C {ipin.sym} -300 480 0 0 {name=p13 lab=EN}
C {ipin.sym} -300 520 0 0 {name=p14 lab=FAST}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.35p ad=8.35p ps=48.34u pd=48.34u}
C {lab_pin.sym} 20 -30 0 1 {name=l101 lab=OUT}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l104 lab=GN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=15.95p ad=15.95p ps=91.38u pd=91.38u}
C {lab_pin.sym} 20 -230 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l106 lab=OUT}
C {lab_pin.sym} 20 -200 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l108 lab=GP}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RF w=0.5e-6 l=2.6154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 1 {name=l109 lab=OUT}
C {lab_pin.sym} 400 -170 0 1 {name=l110 lab=GP}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=CGP model=cap_cmim w=81.6497e-6 l=81.6497e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -230 0 1 {name=l111 lab=RFIN}
C {lab_pin.sym} 700 -170 0 1 {name=l112 lab=GP}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CGN model=cap_cmim w=36.5148e-6 l=36.5148e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l113 lab=RFIN}
C {lab_pin.sym} 700 30 0 1 {name=l114 lab=GN}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RBN w=0.5e-6 l=38.1923e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l115 lab=VBN}
C {lab_pin.sym} 400 30 0 1 {name=l116 lab=GN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MFN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1020 -30 0 1 {name=l117 lab=VBN}
C {lab_pin.sym} 1020 30 0 1 {name=l118 lab=GN}
C {lab_pin.sym} 1020 0 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l120 lab=FAST}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 170 0 1 {name=l121 lab=GN}
C {lab_pin.sym} 1020 230 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l124 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1020 -230 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1020 -170 0 1 {name=l126 lab=GP}
C {lab_pin.sym} 1020 -200 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l128 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1320 -230 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1320 -170 0 1 {name=l130 lab=ENB}
C {lab_pin.sym} 1320 -200 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1280 -200 0 0 {name=l132 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1320 -30 0 1 {name=l133 lab=ENB}
C {lab_pin.sym} 1320 30 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1280 0 0 0 {name=l136 lab=EN}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RB w=1e-6 l=7.4231e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l137 lab=RFIN}
C {lab_pin.sym} 0 330 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MCL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 270 0 1 {name=l139 lab=RFIN}
C {lab_pin.sym} 320 330 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 280 300 0 0 {name=l142 lab=FAST}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=S1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {lab_pin.sym} 20 570 0 1 {name=l143 lab=RFIN}
C {lab_pin.sym} 20 630 0 1 {name=l144 lab=B1}
C {lab_pin.sym} 20 600 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l146 lab=LO1}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C1 model=cap_cmim w=85.6349e-6 l=85.6349e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l147 lab=OUT}
C {lab_pin.sym} 0 930 0 1 {name=l148 lab=B1}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CPB1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l149 lab=B1}
C {lab_pin.sym} 0 1230 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=S2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {lab_pin.sym} 320 570 0 1 {name=l151 lab=RFIN}
C {lab_pin.sym} 320 630 0 1 {name=l152 lab=B2}
C {lab_pin.sym} 320 600 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 280 600 0 0 {name=l154 lab=LO2}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=C2 model=cap_cmim w=85.6349e-6 l=85.6349e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=l155 lab=OUT}
C {lab_pin.sym} 300 930 0 1 {name=l156 lab=B2}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CPB2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l157 lab=B2}
C {lab_pin.sym} 300 1230 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=S3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {lab_pin.sym} 620 570 0 1 {name=l159 lab=RFIN}
C {lab_pin.sym} 620 630 0 1 {name=l160 lab=B3}
C {lab_pin.sym} 620 600 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l162 lab=LO3}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C3 model=cap_cmim w=85.6349e-6 l=85.6349e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l163 lab=OUT}
C {lab_pin.sym} 600 930 0 1 {name=l164 lab=B3}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CPB3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l165 lab=B3}
C {lab_pin.sym} 600 1230 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=S4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {lab_pin.sym} 920 570 0 1 {name=l167 lab=RFIN}
C {lab_pin.sym} 920 630 0 1 {name=l168 lab=B4}
C {lab_pin.sym} 920 600 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 880 600 0 0 {name=l170 lab=LO4}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=C4 model=cap_cmim w=85.6349e-6 l=85.6349e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l171 lab=OUT}
C {lab_pin.sym} 900 930 0 1 {name=l172 lab=B4}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CPB4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l173 lab=B4}
C {lab_pin.sym} 900 1230 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 600 0 0 {name=CPO model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l175 lab=OUT}
C {lab_pin.sym} 1300 630 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 900 0 0 {name=CPR model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 870 0 1 {name=l177 lab=RFIN}
C {lab_pin.sym} 1300 930 0 1 {name=l178 lab=VSS}
T {W 40u L 0.13u: mirrors VBN at 50 uA/um, 2.0 mA at tt} 50 -10 0 0 0.2 0.2 {}
T {W 80u: OUT 0.37 V at slow, NMOS stays saturated} 50 -210 0 0 0.2 0.2 {}
T {RF 1.5 kohm: PMOS gate bias; lowest Re(Zin) of 2k to 10k} 430 -210 0 0 0.2 0.2 {}
T {10 pF: its reactance times the gain stays well below RF at 433 MHz} 730 -210 0 0 0.2 0.2 {}
T {2 pF: large against gate and Miller load} 730 -10 0 0 0.2 0.2 {}
T {20 kohm: 40 ns with CGN, shorted by FAST at enable} 430 -10 0 0 0.2 0.2 {}
T {FAST shorts RBN} 1050 -10 0 0 0.2 0.2 {}
T {EN low: NMOS gate to VSS} 1050 190 0 0 0.2 0.2 {}
T {EN low: PMOS gate to VDD} 1050 -210 0 0 0.2 0.2 {}
T {EN inverter, minimum} 1350 -210 0 0 0.2 0.2 {}
T {EN inverter, minimum} 1350 -10 0 0 0.2 0.2 {}
T {2 kohm: DC path, 0.2 dB loss} 30 290 0 0 0.2 0.2 {}
T {W 4u: Ron a few 100 ohm, 100 pF source settles in FAST} 350 290 0 0 0.2 0.2 {}
T {W 24u: size the LO drivers are built for} 50 590 0 0 0.2 0.2 {}
T {11 pF: core pole below 11 MHz at fast; bottom plate on B1} 30 890 0 0 0.2 0.2 {}
T {wire to buffer} 30 1190 0 0 0.2 0.2 {}
T {W 24u: size the LO drivers are built for} 350 590 0 0 0.2 0.2 {}
T {11 pF: core pole below 11 MHz at fast; bottom plate on B2} 330 890 0 0 0.2 0.2 {}
T {wire to buffer} 330 1190 0 0 0.2 0.2 {}
T {W 24u: size the LO drivers are built for} 650 590 0 0 0.2 0.2 {}
T {11 pF: core pole below 11 MHz at fast; bottom plate on B3} 630 890 0 0 0.2 0.2 {}
T {wire to buffer} 630 1190 0 0 0.2 0.2 {}
T {W 24u: size the LO drivers are built for} 950 590 0 0 0.2 0.2 {}
T {11 pF: core pole below 11 MHz at fast; bottom plate on B4} 930 890 0 0 0.2 0.2 {}
T {wire to buffer} 930 1190 0 0 0.2 0.2 {}
T {OUT wire over four banks} 1330 590 0 0 0.2 0.2 {}
T {RFIN wire, pad to switches} 1330 890 0 0 0.2 0.2 {}
T {rx_core} -300 -200 0 0 0.4 0.4 {}
