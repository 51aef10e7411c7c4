v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {W 4u: Ron a few 100 ohm,
100 pF source settles in FAST} -680 560 0 0 0.2 0.2 {}
T {2 kohm: DC path,
0.2 dB loss} -540 590 0 0 0.2 0.2 {}
T {2 x 5 pF: 10 pF, its reactance times the gain
stays well below RF at 433 MHz
split for the largest MIM area} -400 -560 0 0 0.2 0.2 {}
T {2 pF: large against
gate and Miller load} -300 -110 0 0 0.2 0.2 {}
T {W 80u: OUT 0.37 V at slow,
NMOS stays saturated} 270 -360 0 0 0.2 0.2 {}
T {W 40u L 0.13u: mirrors VBN
at 50 uA/um, 2.0 mA at tt} 270 150 0 0 0.2 0.2 {}
T {RF 1.5 kohm: PMOS gate bias
lowest Re(Zin) of 2k to 10k} -180 -250 0 0 0.2 0.2 {}
T {EN low: PMOS gate to VDD} -40 -450 0 0 0.2 0.2 {}
T {20 kohm: 40 ns with CGN,
shorted by FAST at enable} -420 130 0 0 0.2 0.2 {}
T {FAST
shorts RBN} -40 130 0 0 0.2 0.2 {}
T {EN low: NMOS gate to VSS} 20 340 0 0 0.2 0.2 {}
T {EN inverter, minimum} -880 -540 0 0 0.2 0.2 {}
T {2 x 5.5 pF: 11 pF, core pole
below 11 MHz at fast
bottom plates on B1} 540 -250 0 0 0.2 0.2 {}
T {W 24u: size the
LO drivers are
built for} 600 250 0 0 0.2 0.2 {}
T {2 x 5.5 pF: 11 pF, core pole
below 11 MHz at fast
bottom plates on B2} 900 -250 0 0 0.2 0.2 {}
T {W 24u: size the
LO drivers are
built for} 960 250 0 0 0.2 0.2 {}
T {2 x 5.5 pF: 11 pF, core pole
below 11 MHz at fast
bottom plates on B3} 1260 -250 0 0 0.2 0.2 {}
T {W 24u: size the
LO drivers are
built for} 1320 250 0 0 0.2 0.2 {}
T {2 x 5.5 pF: 11 pF, core pole
below 11 MHz at fast
bottom plates on B4} 1620 -250 0 0 0.2 0.2 {}
T {W 24u: size the
LO drivers are
built for} 1680 250 0 0 0.2 0.2 {}
T {rx_core} -880 -760 0 0 0.4 0.4 {}
C {iopin.sym} -880 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -880 900 0 1 {name=p2 lab=VSS}
C {iopin.sym} -880 440 0 1 {name=p3 lab=RFIN}
C {ipin.sym} 690 220 0 0 {name=p4 lab=LO1}
C {ipin.sym} 1050 220 0 0 {name=p5 lab=LO2}
C {ipin.sym} 1410 220 0 0 {name=p6 lab=LO3}
C {ipin.sym} 1770 220 0 0 {name=p7 lab=LO4}
C {iopin.sym} 830 60 0 0 {name=p8 lab=B1}
C {iopin.sym} 1190 60 0 0 {name=p9 lab=B2}
C {iopin.sym} 1550 60 0 0 {name=p10 lab=B3}
C {iopin.sym} 1910 60 0 0 {name=p11 lab=B4}
C {ipin.sym} -880 320 0 0 {name=p12 lab=VBN}
C {ipin.sym} -880 -380 0 0 {name=p13 lab=EN}
C {ipin.sym} -880 680 0 0 {name=p14 lab=FAST}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 680 0 0 {name=MCL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/rppd.sym} -560 680 0 0 {name=RB w=1e-6 l=7.4231e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -320 -390 0 0 {name=CGP1 model=cap_cmim w=57.735e-6 l=57.735e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -220 -390 0 0 {name=CGP2 model=cap_cmim w=57.735e-6 l=57.735e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -320 10 0 0 {name=CGN model=cap_cmim w=36.5148e-6 l=36.5148e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=15.95p ad=15.95p ps=91.38u pd=91.38u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.35p ad=8.35p ps=48.34u pd=48.34u}
C {sg13g2_pr/rppd.sym} 100 -220 2 0 {name=RF w=0.5e-6 l=2.6154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -500 0 0 {name=MDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/rppd.sym} -200 240 2 0 {name=RBN w=0.5e-6 l=38.1923e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 240 2 1 {name=MFN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 240 0 0 {name=MDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -440 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -280 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cmim.sym} 560 -30 0 0 {name=C1A model=cap_cmim w=60.555e-6 l=60.555e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 670 -30 0 0 {name=C1B model=cap_cmim w=60.555e-6 l=60.555e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 220 2 1 {name=S1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/cap_cmim.sym} 920 -30 0 0 {name=C2A model=cap_cmim w=60.555e-6 l=60.555e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1030 -30 0 0 {name=C2B model=cap_cmim w=60.555e-6 l=60.555e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 220 2 1 {name=S2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/cap_cmim.sym} 1280 -30 0 0 {name=C3A model=cap_cmim w=60.555e-6 l=60.555e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1390 -30 0 0 {name=C3B model=cap_cmim w=60.555e-6 l=60.555e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1490 220 2 1 {name=S3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/cap_cmim.sym} 1640 -30 0 0 {name=C4A model=cap_cmim w=60.555e-6 l=60.555e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1750 -30 0 0 {name=C4B model=cap_cmim w=60.555e-6 l=60.555e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 220 2 1 {name=S4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {lab_pin.sym} -100 240 0 0 {name=l1 lab=FAST}
C {lab_pin.sym} -60 240 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 40 240 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} -600 -360 0 1 {name=l4 lab=ENB}
C {lab_pin.sym} -650 -200 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -100 -500 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 790 220 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1150 220 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1510 220 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1870 220 0 1 {name=l13 lab=VSS}
C {lab_wire.sym} 420 -100 0 0 {name=w0 lab=OUT}
C {lab_wire.sym} 20 -300 0 0 {name=w1 lab=GP}
C {lab_wire.sym} -260 100 0 0 {name=w2 lab=GN}
N -880 -640 1990 -640 {lab=VDD}
N -880 900 1990 900 {lab=VSS}
N -880 440 1870 440 {lab=RFIN}
N -720 650 -720 440 {lab=RFIN}
N -720 710 -720 900 {lab=VSS}
N -720 680 -690 680 {lab=VSS}
N -690 680 -690 900 {lab=VSS}
N -880 680 -760 680 {lab=FAST}
N -560 650 -560 440 {lab=RFIN}
N -560 710 -560 900 {lab=VSS}
N -440 440 -440 -420 {lab=RFIN}
N -440 -420 -220 -420 {lab=RFIN}
N -320 -360 -320 -300 {lab=GP}
N -220 -360 -220 -300 {lab=GP}
N -320 -300 180 -300 {lab=GP}
N -440 -20 -320 -20 {lab=RFIN}
N -320 40 -320 100 {lab=GN}
N -320 100 180 100 {lab=GN}
N 220 -330 220 -640 {lab=VDD}
N 220 -300 250 -300 {lab=VDD}
N 250 -300 250 -640 {lab=VDD}
N 220 130 220 900 {lab=VSS}
N 220 100 250 100 {lab=VSS}
N 250 100 250 900 {lab=VSS}
N 220 -270 220 70 {lab=OUT}
N 100 -250 100 -300 {lab=GP}
N 100 -190 100 -150 {lab=OUT}
N 100 -150 220 -150 {lab=OUT}
N -60 -530 -60 -640 {lab=VDD}
N -60 -500 -30 -500 {lab=VDD}
N -30 -500 -30 -640 {lab=VDD}
N -60 -470 -60 -300 {lab=GP}
N -200 210 -200 100 {lab=GN}
N -200 270 -200 320 {lab=VBN}
N -880 320 -60 320 {lab=VBN}
N -60 210 -60 100 {lab=GN}
N -60 270 -60 320 {lab=VBN}
N 80 210 80 100 {lab=GN}
N 80 270 80 330 {lab=VSS}
N 80 330 120 330 {lab=VSS}
N 80 240 120 240 {lab=VSS}
N 120 240 120 330 {lab=VSS}
N 120 330 120 900 {lab=VSS}
N -880 -380 -760 -380 {lab=EN}
N -760 -440 -760 -280 {lab=EN}
N -760 -440 -720 -440 {lab=EN}
N -760 -280 -720 -280 {lab=EN}
N -680 -470 -680 -640 {lab=VDD}
N -680 -440 -650 -440 {lab=VDD}
N -650 -440 -650 -640 {lab=VDD}
N -680 -410 -680 -310 {lab=ENB}
N -680 -360 -600 -360 {lab=ENB}
N -680 -250 -680 -200 {lab=VSS}
N -680 -280 -650 -280 {lab=VSS}
N -650 -280 -650 -200 {lab=VSS}
N -680 -200 -650 -200 {lab=VSS}
N 220 -100 1750 -100 {lab=OUT}
N 560 -60 560 -100 {lab=OUT}
N 560 0 560 60 {lab=B1}
N 670 -60 670 -100 {lab=OUT}
N 670 0 670 60 {lab=B1}
N 560 60 830 60 {lab=B1}
N 790 60 790 190 {lab=B1}
N 790 250 790 440 {lab=RFIN}
N 690 220 750 220 {lab=LO1}
N 920 -60 920 -100 {lab=OUT}
N 920 0 920 60 {lab=B2}
N 1030 -60 1030 -100 {lab=OUT}
N 1030 0 1030 60 {lab=B2}
N 920 60 1190 60 {lab=B2}
N 1150 60 1150 190 {lab=B2}
N 1150 250 1150 440 {lab=RFIN}
N 1050 220 1110 220 {lab=LO2}
N 1280 -60 1280 -100 {lab=OUT}
N 1280 0 1280 60 {lab=B3}
N 1390 -60 1390 -100 {lab=OUT}
N 1390 0 1390 60 {lab=B3}
N 1280 60 1550 60 {lab=B3}
N 1510 60 1510 190 {lab=B3}
N 1510 250 1510 440 {lab=RFIN}
N 1410 220 1470 220 {lab=LO3}
N 1640 -60 1640 -100 {lab=OUT}
N 1640 0 1640 60 {lab=B4}
N 1750 -60 1750 -100 {lab=OUT}
N 1750 0 1750 60 {lab=B4}
N 1640 60 1910 60 {lab=B4}
N 1870 60 1870 190 {lab=B4}
N 1870 250 1870 440 {lab=RFIN}
N 1770 220 1830 220 {lab=LO4}
