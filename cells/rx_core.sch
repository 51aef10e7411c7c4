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
T {4 x 2.75 pF: 11 pF, core pole
below 11 MHz at fast
bottom plates on B1} 540 -250 0 0 0.2 0.2 {}
T {W 24u: size the
LO drivers are
built for} 940 270 0 0 0.2 0.2 {}
T {4 x 2.75 pF: 11 pF, core pole
below 11 MHz at fast
bottom plates on B2} 1020 -250 0 0 0.2 0.2 {}
T {W 24u: size the
LO drivers are
built for} 1420 270 0 0 0.2 0.2 {}
T {4 x 2.75 pF: 11 pF, core pole
below 11 MHz at fast
bottom plates on B3} 1500 -250 0 0 0.2 0.2 {}
T {W 24u: size the
LO drivers are
built for} 1900 270 0 0 0.2 0.2 {}
T {4 x 2.75 pF: 11 pF, core pole
below 11 MHz at fast
bottom plates on B4} 1980 -250 0 0 0.2 0.2 {}
T {W 24u: size the
LO drivers are
built for} 2380 270 0 0 0.2 0.2 {}
T {rx_core} -880 -760 0 0 0.4 0.4 {}
C {iopin.sym} -880 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -880 900 0 1 {name=p2 lab=VSS}
C {iopin.sym} -880 440 0 1 {name=p3 lab=RFIN}
C {ipin.sym} 800 220 0 0 {name=p4 lab=LO1}
C {ipin.sym} 1280 220 0 0 {name=p5 lab=LO2}
C {ipin.sym} 1760 220 0 0 {name=p6 lab=LO3}
C {ipin.sym} 2240 220 0 0 {name=p7 lab=LO4}
C {iopin.sym} 940 60 0 0 {name=p8 lab=B1}
C {iopin.sym} 1420 60 0 0 {name=p9 lab=B2}
C {iopin.sym} 1900 60 0 0 {name=p10 lab=B3}
C {iopin.sym} 2380 60 0 0 {name=p11 lab=B4}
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
C {sg13g2_pr/cap_cmim.sym} 560 -30 0 0 {name=C1A model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 650 -30 0 0 {name=C1B model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 740 -30 0 0 {name=C1C model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 830 -30 0 0 {name=C1D model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 220 2 1 {name=S1 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/cap_cmim.sym} 1040 -30 0 0 {name=C2A model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1130 -30 0 0 {name=C2B model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1220 -30 0 0 {name=C2C model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1310 -30 0 0 {name=C2D model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 220 2 1 {name=S2 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/cap_cmim.sym} 1520 -30 0 0 {name=C3A model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1610 -30 0 0 {name=C3B model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1700 -30 0 0 {name=C3C model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1790 -30 0 0 {name=C3D model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 220 2 1 {name=S3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/cap_cmim.sym} 2000 -30 0 0 {name=C4A model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2090 -30 0 0 {name=C4B model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2180 -30 0 0 {name=C4C model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2270 -30 0 0 {name=C4D model=cap_cmim w=42.8174e-6 l=42.8174e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 220 2 1 {name=S4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {lab_pin.sym} -100 240 0 0 {name=l1 lab=FAST}
C {lab_pin.sym} -60 240 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 40 240 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} -600 -360 0 1 {name=l4 lab=ENB}
C {lab_pin.sym} -650 -200 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} -100 -500 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 900 220 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1380 220 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1860 220 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 2340 220 0 1 {name=l13 lab=VSS}
C {lab_wire.sym} 420 -100 0 0 {name=w0 lab=OUT}
C {lab_wire.sym} 20 -300 0 0 {name=w1 lab=GP}
C {lab_wire.sym} -260 100 0 0 {name=w2 lab=GN}
N -880 -640 2400 -640 {lab=VDD}
N -880 900 2400 900 {lab=VSS}
N -880 440 2380 440 {lab=RFIN}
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
N 220 -100 2270 -100 {lab=OUT}
N 560 -60 560 -100 {lab=OUT}
N 560 0 560 60 {lab=B1}
N 650 -60 650 -100 {lab=OUT}
N 650 0 650 60 {lab=B1}
N 740 -60 740 -100 {lab=OUT}
N 740 0 740 60 {lab=B1}
N 830 -60 830 -100 {lab=OUT}
N 830 0 830 60 {lab=B1}
N 560 60 940 60 {lab=B1}
N 900 60 900 190 {lab=B1}
N 900 250 900 440 {lab=RFIN}
N 800 220 860 220 {lab=LO1}
N 1040 -60 1040 -100 {lab=OUT}
N 1040 0 1040 60 {lab=B2}
N 1130 -60 1130 -100 {lab=OUT}
N 1130 0 1130 60 {lab=B2}
N 1220 -60 1220 -100 {lab=OUT}
N 1220 0 1220 60 {lab=B2}
N 1310 -60 1310 -100 {lab=OUT}
N 1310 0 1310 60 {lab=B2}
N 1040 60 1420 60 {lab=B2}
N 1380 60 1380 190 {lab=B2}
N 1380 250 1380 440 {lab=RFIN}
N 1280 220 1340 220 {lab=LO2}
N 1520 -60 1520 -100 {lab=OUT}
N 1520 0 1520 60 {lab=B3}
N 1610 -60 1610 -100 {lab=OUT}
N 1610 0 1610 60 {lab=B3}
N 1700 -60 1700 -100 {lab=OUT}
N 1700 0 1700 60 {lab=B3}
N 1790 -60 1790 -100 {lab=OUT}
N 1790 0 1790 60 {lab=B3}
N 1520 60 1900 60 {lab=B3}
N 1860 60 1860 190 {lab=B3}
N 1860 250 1860 440 {lab=RFIN}
N 1760 220 1820 220 {lab=LO3}
N 2000 -60 2000 -100 {lab=OUT}
N 2000 0 2000 60 {lab=B4}
N 2090 -60 2090 -100 {lab=OUT}
N 2090 0 2090 60 {lab=B4}
N 2180 -60 2180 -100 {lab=OUT}
N 2180 0 2180 60 {lab=B4}
N 2270 -60 2270 -100 {lab=OUT}
N 2270 0 2270 60 {lab=B4}
N 2000 60 2380 60 {lab=B4}
N 2340 60 2340 190 {lab=B4}
N 2340 250 2340 440 {lab=RFIN}
N 2240 220 2300 220 {lab=LO4}
