v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NOR latch} -1160 -560 0 0 0.4 0.4 {}
T {W 2x nmos:
equal edges} -1005 -370 0 0 0.2 0.2 {}
T {clock inverter} -1005 -50 0 0 0.2 0.2 {}
T {tail W 1u: pair near
weak inversion at fast,
high integration gain} 440 -345 0 0 0.2 0.2 {}
T {pmos pair:
works at 0.5 V
CM at slow} -510 -195 0 1 0.2 0.2 {}
T {24 um2 at W/L
24: offset sigma
1.5 mV, 18 um2
gave 1.7 mV} 510 -195 0 0 0.2 0.2 {}
T {latch pmos:
short for a
fast
regeneration} -510 225 0 1 0.2 0.2 {}
T {latch pmos:
short for a
fast
regeneration} 510 225 0 0 0.2 0.2 {}
T {latch nmos:
short for a
fast
regeneration} -510 365 0 1 0.2 0.2 {}
T {latch nmos:
short for a
fast
regeneration} 510 365 0 0 0.2 0.2 {}
T {reset to VSS
while CLK low} -675 445 0 0 0.2 0.2 {}
T {reset to VSS
while CLK low} -795 285 0 0 0.2 0.2 {}
T {reset to VSS
while CLK low} 590 445 0 0 0.2 0.2 {}
T {reset to VSS
while CLK low} 710 285 0 0 0.2 0.2 {}
T {NOR latch
series pmos} -810 820 0 0 0.2 0.2 {}
T {NOR latch
series pmos} -810 930 0 0 0.2 0.2 {}
T {NOR latch} -885 1185 0 0 0.2 0.2 {}
T {NOR latch} -745 1185 0 0 0.2 0.2 {}
T {NOR latch
series pmos} -450 820 0 0 0.2 0.2 {}
T {NOR latch
series pmos} -450 930 0 0 0.2 0.2 {}
T {NOR latch} -525 1185 0 0 0.2 0.2 {}
T {NOR latch} -385 1185 0 0 0.2 0.2 {}
T {W 2x nmos:
equal edges} 530 860 0 0 0.2 0.2 {}
T {output buffer} 530 1020 0 0 0.2 0.2 {}
T {wire to the
calibration
logic} 655 1065 0 0 0.2 0.2 {}
T {kickback filter:
20k and 0.3 pF take
the reset's charge} -250 -245 0 0 0.2 0.2 {}
T {tau 6 to 9 ns, 20k
keeps the load light
on the buffer} 250 -245 0 1 0.2 0.2 {}
T {dummy 16/1 um on
CLKB behind a like
filter returns the
reset's charge} -390 -75 0 0 0.2 0.2 {}
T {16 um leaves 8 to
51 fC a reset, at
most a quarter of
the pair's} 390 -75 0 1 0.2 0.2 {}
C {iopin.sym} -1160 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1160 600 0 1 {name=p2 lab=VSS}
C {ipin.sym} -60 -40 0 1 {name=p3 lab=INP}
C {ipin.sym} 60 -40 0 0 {name=p4 lab=INN}
C {ipin.sym} -1160 -180 0 0 {name=p5 lab=CLK}
C {opin.sym} 780 960 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -1040 -260 0 0 {name=MICp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -1040 -100 0 0 {name=MICn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} -930 -180 0 0 {name=w1 lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=MT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 60 -250 0 0 {name=w2 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -180 0 1 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 240 0 1 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 380 0 1 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 380 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} -420 -125 0 1 {name=w3 lab=DP}
C {lab_wire.sym} 420 -125 0 0 {name=w4 lab=DN}
C {lab_wire.sym} -420 280 0 1 {name=w5 lab=OP}
C {lab_wire.sym} 420 280 0 0 {name=w6 lab=ON}
C {lab_pin.sym} -425 -88 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 425 -88 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -710 400 0 0 {name=MROP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -830 240 0 0 {name=MRDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 400 0 1 {name=MRON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 240 0 1 {name=MRDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 840 0 0 {name=MLQpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 950 0 0 {name=MLQpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 1140 0 0 {name=MLQna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 1140 0 0 {name=MLQnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -960 800 0 0 {name=l9 sig_type=std_logic lab=OP}
C {lab_wire.sym} -900 895 0 0 {name=w10 lab=MLQM}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 840 0 0 {name=MLBpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 950 0 0 {name=MLBpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 1140 0 0 {name=MLBna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 1140 0 0 {name=MLBnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -600 800 0 0 {name=l11 sig_type=std_logic lab=ON}
C {lab_wire.sym} -540 895 0 0 {name=w12 lab=MLBM}
C {lab_wire.sym} -680 1060 0 0 {name=w13 lab=Q}
C {lab_wire.sym} 0 1060 0 0 {name=w14 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=MOp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=MOn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/cap_cpara.sym} 640 1020 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/rppd.sym} -140 -150 0 0 {name=RKP w=0.5u l=38.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 140 -150 0 1 {name=RKN w=0.5u l=38.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -240 -150 0 0 {name=CKP model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 -150 0 1 {name=CKN model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} -240 -100 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -265 -180 0 0 {name=w17 lab=GP}
C {lab_wire.sym} 265 -180 0 1 {name=w18 lab=GN}
C {sg13g2_pr/rppd.sym} -140 -10 0 0 {name=RDP w=0.5u l=38.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 140 -10 0 1 {name=RDN w=0.5u l=38.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -340 70 0 0 {name=CDP model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 70 0 1 {name=CDN model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 60 1 0 {name=MDP l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64p ad=3.64p ps=21.82u pd=21.82u}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 60 3 1 {name=MDN l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64p ad=3.64p ps=21.82u pd=21.82u}
C {lab_pin.sym} -340 120 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 120 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 110 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 140 110 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -110 80 0 1 {name=l23 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} -170 80 0 0 {name=l24 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 110 80 0 0 {name=l25 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 170 80 0 1 {name=l26 sig_type=std_logic lab=CLKB}
C {lab_wire.sym} -250 40 0 0 {name=w27 lab=GDP}
C {lab_wire.sym} 250 40 0 1 {name=w28 lab=GDN}
N -1020 -290 -1020 -440 {}
N -1020 -260 -1015 -260 {}
N -1015 -260 -1015 -300 {}
N -1015 -300 -1020 -300 {}
N -1020 -70 -1020 600 {}
N -1020 -100 -1015 -100 {}
N -1015 -100 -1015 -60 {}
N -1015 -60 -1020 -60 {}
N -1020 -230 -1020 -180 {}
N -1020 -180 -1020 -130 {}
N -1060 -260 -1080 -260 {}
N -1080 -260 -1080 -180 {}
N -1080 -180 -1080 -100 {}
N -1080 -100 -1060 -100 {}
N -1160 -180 -1080 -180 {}
N -1020 -180 -870 -180 {}
N 0 -350 0 -440 {}
N 0 -320 5 -320 {}
N 5 -320 5 -360 {}
N 5 -360 0 -360 {}
N 0 -290 0 -250 {}
N -420 -250 0 -250 {}
N 0 -250 420 -250 {}
N -420 -210 -420 -250 {}
N 420 -210 420 -250 {}
N -420 -150 -420 -110 {}
N -420 -110 -420 210 {}
N 420 -150 420 -110 {}
N 420 -110 420 210 {}
N -420 270 -420 290 {}
N -420 290 -420 330 {}
N -420 330 -420 350 {}
N 420 270 420 310 {}
N 420 310 420 330 {}
N 420 330 420 350 {}
N -380 240 -70 240 {}
N -70 240 -70 310 {}
N -70 310 -70 380 {}
N -70 380 -380 380 {}
N 380 240 70 240 {}
N 70 240 70 290 {}
N 70 290 70 380 {}
N 70 380 380 380 {}
N -420 290 70 290 {}
N 420 310 -70 310 {}
N -420 410 -420 600 {}
N -420 380 -425 380 {}
N -425 380 -425 420 {}
N -425 420 -420 420 {}
N 420 410 420 600 {}
N 420 380 425 380 {}
N 425 380 425 420 {}
N 425 420 420 420 {}
N -420 -180 -425 -180 {}
N 420 -180 425 -180 {}
N -425 -180 -425 -440 {}
N 425 -180 425 -440 {}
N -420 240 -425 240 {}
N -425 240 -425 -88 {}
N 420 240 425 240 {}
N 425 240 425 -88 {}
N -420 -110 -810 -110 {}
N -810 -110 -810 210 {}
N 420 -110 810 -110 {}
N 810 -110 810 210 {}
N -420 330 -690 330 {}
N -690 330 -690 370 {}
N 420 330 690 330 {}
N 690 330 690 370 {}
N -690 430 -690 600 {}
N -690 400 -685 400 {}
N -685 400 -685 440 {}
N -685 440 -690 440 {}
N -810 270 -810 600 {}
N -810 240 -805 240 {}
N -805 240 -805 280 {}
N -805 280 -810 280 {}
N 690 430 690 600 {}
N 690 400 685 400 {}
N 685 400 685 440 {}
N 685 440 690 440 {}
N 810 270 810 600 {}
N 810 240 805 240 {}
N 805 240 805 280 {}
N 805 280 810 280 {}
N -870 -390 -870 -180 {}
N -870 -180 -870 240 {}
N -870 240 -870 400 {}
N -870 240 -850 240 {}
N -870 400 -730 400 {}
N -870 -390 -60 -390 {}
N -60 -390 870 -390 {}
N -60 -390 -60 -320 {}
N -60 -320 -40 -320 {}
N 870 -390 870 240 {}
N 870 240 870 400 {}
N 870 240 850 240 {}
N 870 400 730 400 {}
N -900 810 -900 700 {}
N -900 840 -895 840 {}
N -895 840 -895 800 {}
N -895 800 -900 800 {}
N -900 870 -900 920 {}
N -900 950 -895 950 {}
N -895 950 -895 840 {}
N -900 980 -900 1060 {}
N -900 1060 -900 1110 {}
N -900 1060 -760 1060 {}
N -760 1060 -760 1110 {}
N -900 1170 -900 1280 {}
N -900 1140 -895 1140 {}
N -895 1140 -895 1180 {}
N -895 1180 -900 1180 {}
N -760 1170 -760 1280 {}
N -760 1140 -755 1140 {}
N -755 1140 -755 1180 {}
N -755 1180 -760 1180 {}
N -940 840 -960 840 {}
N -960 840 -960 1140 {}
N -960 1140 -940 1140 {}
N -960 840 -960 800 {}
N -940 950 -990 950 {}
N -990 950 -990 1200 {}
N -990 1200 -810 1200 {}
N -810 1200 -810 1140 {}
N -810 1140 -800 1140 {}
N -540 810 -540 700 {}
N -540 840 -535 840 {}
N -535 840 -535 800 {}
N -535 800 -540 800 {}
N -540 870 -540 920 {}
N -540 950 -535 950 {}
N -535 950 -535 840 {}
N -540 980 -540 1060 {}
N -540 1060 -540 1110 {}
N -540 1060 -400 1060 {}
N -400 1060 -400 1110 {}
N -540 1170 -540 1280 {}
N -540 1140 -535 1140 {}
N -535 1140 -535 1180 {}
N -535 1180 -540 1180 {}
N -400 1170 -400 1280 {}
N -400 1140 -395 1140 {}
N -395 1140 -395 1180 {}
N -395 1180 -400 1180 {}
N -580 840 -600 840 {}
N -600 840 -600 1140 {}
N -600 1140 -580 1140 {}
N -600 840 -600 800 {}
N -580 950 -630 950 {}
N -630 950 -630 1200 {}
N -630 1200 -450 1200 {}
N -450 1200 -450 1140 {}
N -450 1140 -440 1140 {}
N -760 1060 -630 1060 {}
N -400 1060 -60 1060 {}
N -60 1060 -60 750 {}
N -60 750 -990 750 {}
N -990 750 -990 950 {}
N 440 850 440 700 {}
N 440 880 445 880 {}
N 445 880 445 840 {}
N 445 840 440 840 {}
N 440 1070 440 1280 {}
N 440 1040 445 1040 {}
N 445 1040 445 1080 {}
N 445 1080 440 1080 {}
N 440 910 440 960 {}
N 440 960 440 1010 {}
N 400 880 380 880 {}
N 380 880 380 960 {}
N 380 960 380 1040 {}
N 380 1040 400 1040 {}
N -60 1060 40 1060 {}
N 40 1060 40 960 {}
N 40 960 380 960 {}
N 440 960 640 960 {}
N 640 960 640 990 {}
N 640 1050 640 1280 {}
N 640 960 780 960 {}
N -1160 -440 940 -440 {}
N 940 -440 940 700 {}
N 940 700 -900 700 {}
N -1160 600 810 600 {}
N -1160 600 -1160 1280 {}
N -1160 1280 640 1280 {}
N -380 -180 -240 -180 {}
N -240 -180 -140 -180 {}
N -240 -120 -240 -100 {}
N -140 -120 -140 -40 {}
N -140 -40 -60 -40 {}
N 380 -180 240 -180 {}
N 240 -180 140 -180 {}
N 240 -120 240 -100 {}
N 140 -120 140 -40 {}
N 140 -40 60 -40 {}
N -140 20 -140 40 {}
N -140 40 -340 40 {}
N -340 100 -340 120 {}
N -140 80 -140 110 {}
N 140 20 140 40 {}
N 140 40 340 40 {}
N 340 100 340 120 {}
N 140 80 140 110 {}
