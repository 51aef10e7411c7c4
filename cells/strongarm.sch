v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NOR latch} -1060 -560 0 0 0.4 0.4 {}
T {W 2x nmos:
equal edges} -905 -370 0 0 0.2 0.2 {}
T {clock inverter} -905 -50 0 0 0.2 0.2 {}
T {tail W 1u: pair near
weak inversion at fast,
high integration gain} 340 -345 0 0 0.2 0.2 {}
T {pmos pair:
works at 0.5 V
CM at slow} -410 -195 0 1 0.2 0.2 {}
T {24 um2 at W/L
24: offset sigma
1.5 mV, 18 um2
gave 1.7 mV} 410 -195 0 0 0.2 0.2 {}
T {latch pmos:
short for a
fast
regeneration} -410 -55 0 1 0.2 0.2 {}
T {latch pmos:
short for a
fast
regeneration} 410 -55 0 0 0.2 0.2 {}
T {latch nmos:
short for a
fast
regeneration} -410 85 0 1 0.2 0.2 {}
T {latch nmos:
short for a
fast
regeneration} 410 85 0 0 0.2 0.2 {}
T {reset to VSS
while CLK low} -575 165 0 0 0.2 0.2 {}
T {reset to VSS
while CLK low} -695 5 0 0 0.2 0.2 {}
T {reset to VSS
while CLK low} 490 165 0 0 0.2 0.2 {}
T {reset to VSS
while CLK low} 610 5 0 0 0.2 0.2 {}
T {NOR latch
series pmos} -710 540 0 0 0.2 0.2 {}
T {NOR latch
series pmos} -710 650 0 0 0.2 0.2 {}
T {NOR latch} -785 905 0 0 0.2 0.2 {}
T {NOR latch} -645 905 0 0 0.2 0.2 {}
T {NOR latch
series pmos} -350 540 0 0 0.2 0.2 {}
T {NOR latch
series pmos} -350 650 0 0 0.2 0.2 {}
T {NOR latch} -425 905 0 0 0.2 0.2 {}
T {NOR latch} -285 905 0 0 0.2 0.2 {}
T {W 2x nmos:
equal edges} 430 580 0 0 0.2 0.2 {}
T {output buffer} 430 740 0 0 0.2 0.2 {}
T {wire to the
calibration
logic} 555 785 0 0 0.2 0.2 {}
T {kickback filter:
10k and 1 pF take
the reset's charge} -250 -245 0 0 0.2 0.2 {}
T {tau 11 to 13 ns, a
fifth of the shortest
CALCLK half period} 250 -245 0 1 0.2 0.2 {}
C {iopin.sym} -1060 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1060 320 0 1 {name=p2 lab=VSS}
C {ipin.sym} -60 -90 0 1 {name=p3 lab=INP}
C {ipin.sym} 60 -90 0 0 {name=p4 lab=INN}
C {ipin.sym} -1060 -180 0 0 {name=p5 lab=CLK}
C {opin.sym} 680 680 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -940 -260 0 0 {name=MICp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 -100 0 0 {name=MICn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} -830 -180 0 0 {name=w1 lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=MT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 60 -250 0 0 {name=w2 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -180 0 1 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -180 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -40 0 1 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -40 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 1 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} -320 -125 0 1 {name=w3 lab=DP}
C {lab_wire.sym} 320 -125 0 0 {name=w4 lab=DN}
C {lab_wire.sym} -320 0 0 1 {name=w5 lab=OP}
C {lab_wire.sym} 320 0 0 0 {name=w6 lab=ON}
C {lab_pin.sym} -325 -88 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 325 -88 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -610 120 0 0 {name=MROP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -730 -40 0 0 {name=MRDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 120 0 1 {name=MRON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 -40 0 1 {name=MRDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 560 0 0 {name=MLQpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 670 0 0 {name=MLQpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -820 860 0 0 {name=MLQna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -680 860 0 0 {name=MLQnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -860 520 0 0 {name=l9 sig_type=std_logic lab=OP}
C {lab_wire.sym} -800 615 0 0 {name=w10 lab=MLQM}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 560 0 0 {name=MLBpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 670 0 0 {name=MLBpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 860 0 0 {name=MLBna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 860 0 0 {name=MLBnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -500 520 0 0 {name=l11 sig_type=std_logic lab=ON}
C {lab_wire.sym} -440 615 0 0 {name=w12 lab=MLBM}
C {lab_wire.sym} -580 780 0 0 {name=w13 lab=Q}
C {lab_wire.sym} 0 780 0 0 {name=w14 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=MOp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 760 0 0 {name=MOn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/cap_cpara.sym} 540 740 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/rppd.sym} -140 -150 0 0 {name=RKP w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 140 -150 0 1 {name=RKN w=0.5u l=19.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -240 -150 0 0 {name=CKP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 -150 0 1 {name=CKN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} -240 -100 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -265 -180 0 0 {name=w17 lab=GP}
C {lab_wire.sym} 265 -180 0 1 {name=w18 lab=GN}
N -920 -290 -920 -440 {}
N -920 -260 -915 -260 {}
N -915 -260 -915 -300 {}
N -915 -300 -920 -300 {}
N -920 -70 -920 320 {}
N -920 -100 -915 -100 {}
N -915 -100 -915 -60 {}
N -915 -60 -920 -60 {}
N -920 -230 -920 -180 {}
N -920 -180 -920 -130 {}
N -960 -260 -980 -260 {}
N -980 -260 -980 -180 {}
N -980 -180 -980 -100 {}
N -980 -100 -960 -100 {}
N -1060 -180 -980 -180 {}
N -920 -180 -770 -180 {}
N 0 -350 0 -440 {}
N 0 -320 5 -320 {}
N 5 -320 5 -360 {}
N 5 -360 0 -360 {}
N 0 -290 0 -250 {}
N -320 -250 0 -250 {}
N 0 -250 320 -250 {}
N -320 -210 -320 -250 {}
N 320 -210 320 -250 {}
N -320 -150 -320 -110 {}
N -320 -110 -320 -70 {}
N 320 -150 320 -110 {}
N 320 -110 320 -70 {}
N -320 -10 -320 10 {}
N -320 10 -320 50 {}
N -320 50 -320 70 {}
N 320 -10 320 30 {}
N 320 30 320 50 {}
N 320 50 320 70 {}
N -280 -40 -70 -40 {}
N -70 -40 -70 30 {}
N -70 30 -70 100 {}
N -70 100 -280 100 {}
N 280 -40 70 -40 {}
N 70 -40 70 10 {}
N 70 10 70 100 {}
N 70 100 280 100 {}
N -320 10 70 10 {}
N 320 30 -70 30 {}
N -320 130 -320 320 {}
N -320 100 -325 100 {}
N -325 100 -325 140 {}
N -325 140 -320 140 {}
N 320 130 320 320 {}
N 320 100 325 100 {}
N 325 100 325 140 {}
N 325 140 320 140 {}
N -320 -180 -325 -180 {}
N 320 -180 325 -180 {}
N -325 -180 -325 -440 {}
N 325 -180 325 -440 {}
N -320 -40 -325 -40 {}
N -325 -40 -325 -88 {}
N 320 -40 325 -40 {}
N 325 -40 325 -88 {}
N -320 -110 -710 -110 {}
N -710 -110 -710 -70 {}
N 320 -110 710 -110 {}
N 710 -110 710 -70 {}
N -320 50 -590 50 {}
N -590 50 -590 90 {}
N 320 50 590 50 {}
N 590 50 590 90 {}
N -590 150 -590 320 {}
N -590 120 -585 120 {}
N -585 120 -585 160 {}
N -585 160 -590 160 {}
N -710 -10 -710 320 {}
N -710 -40 -705 -40 {}
N -705 -40 -705 0 {}
N -705 0 -710 0 {}
N 590 150 590 320 {}
N 590 120 585 120 {}
N 585 120 585 160 {}
N 585 160 590 160 {}
N 710 -10 710 320 {}
N 710 -40 705 -40 {}
N 705 -40 705 0 {}
N 705 0 710 0 {}
N -770 -390 -770 -180 {}
N -770 -180 -770 -40 {}
N -770 -40 -770 120 {}
N -770 -40 -750 -40 {}
N -770 120 -630 120 {}
N -770 -390 -60 -390 {}
N -60 -390 770 -390 {}
N -60 -390 -60 -320 {}
N -60 -320 -40 -320 {}
N 770 -390 770 -40 {}
N 770 -40 770 120 {}
N 770 -40 750 -40 {}
N 770 120 630 120 {}
N -800 530 -800 420 {}
N -800 560 -795 560 {}
N -795 560 -795 520 {}
N -795 520 -800 520 {}
N -800 590 -800 640 {}
N -800 670 -795 670 {}
N -795 670 -795 560 {}
N -800 700 -800 780 {}
N -800 780 -800 830 {}
N -800 780 -660 780 {}
N -660 780 -660 830 {}
N -800 890 -800 1000 {}
N -800 860 -795 860 {}
N -795 860 -795 900 {}
N -795 900 -800 900 {}
N -660 890 -660 1000 {}
N -660 860 -655 860 {}
N -655 860 -655 900 {}
N -655 900 -660 900 {}
N -840 560 -860 560 {}
N -860 560 -860 860 {}
N -860 860 -840 860 {}
N -860 560 -860 520 {}
N -840 670 -890 670 {}
N -890 670 -890 920 {}
N -890 920 -710 920 {}
N -710 920 -710 860 {}
N -710 860 -700 860 {}
N -440 530 -440 420 {}
N -440 560 -435 560 {}
N -435 560 -435 520 {}
N -435 520 -440 520 {}
N -440 590 -440 640 {}
N -440 670 -435 670 {}
N -435 670 -435 560 {}
N -440 700 -440 780 {}
N -440 780 -440 830 {}
N -440 780 -300 780 {}
N -300 780 -300 830 {}
N -440 890 -440 1000 {}
N -440 860 -435 860 {}
N -435 860 -435 900 {}
N -435 900 -440 900 {}
N -300 890 -300 1000 {}
N -300 860 -295 860 {}
N -295 860 -295 900 {}
N -295 900 -300 900 {}
N -480 560 -500 560 {}
N -500 560 -500 860 {}
N -500 860 -480 860 {}
N -500 560 -500 520 {}
N -480 670 -530 670 {}
N -530 670 -530 920 {}
N -530 920 -350 920 {}
N -350 920 -350 860 {}
N -350 860 -340 860 {}
N -660 780 -530 780 {}
N -300 780 -60 780 {}
N -60 780 -60 470 {}
N -60 470 -890 470 {}
N -890 470 -890 670 {}
N 340 570 340 420 {}
N 340 600 345 600 {}
N 345 600 345 560 {}
N 345 560 340 560 {}
N 340 790 340 1000 {}
N 340 760 345 760 {}
N 345 760 345 800 {}
N 345 800 340 800 {}
N 340 630 340 680 {}
N 340 680 340 730 {}
N 300 600 280 600 {}
N 280 600 280 680 {}
N 280 680 280 760 {}
N 280 760 300 760 {}
N -60 780 40 780 {}
N 40 780 40 680 {}
N 40 680 280 680 {}
N 340 680 540 680 {}
N 540 680 540 710 {}
N 540 770 540 1000 {}
N 540 680 680 680 {}
N -1060 -440 840 -440 {}
N 840 -440 840 420 {}
N 840 420 -800 420 {}
N -1060 320 710 320 {}
N -1060 320 -1060 1000 {}
N -1060 1000 540 1000 {}
N -280 -180 -240 -180 {}
N -240 -180 -140 -180 {}
N -240 -120 -240 -100 {}
N -140 -120 -140 -90 {}
N -140 -90 -60 -90 {}
N 280 -180 240 -180 {}
N 240 -180 140 -180 {}
N 240 -120 240 -100 {}
N 140 -120 140 -90 {}
N 140 -90 60 -90 {}
