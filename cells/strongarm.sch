v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with NOR latch} -860 -560 0 0 0.4 0.4 {}
T {W 2x nmos:
equal edges} -705 -370 0 0 0.2 0.2 {}
T {clock inverter} -705 -50 0 0 0.2 0.2 {}
T {tail W 1u: pair near
weak inversion at fast,
high integration gain} 140 -345 0 0 0.2 0.2 {}
T {pmos pair:
works at 0.5 V
CM at slow} -210 -195 0 1 0.2 0.2 {}
T {24 um2 at W/L
24: offset sigma
1.5 mV, 18 um2
gave 1.7 mV} 210 -195 0 0 0.2 0.2 {}
T {latch pmos:
short for a
fast
regeneration} -210 -55 0 1 0.2 0.2 {}
T {latch pmos:
short for a
fast
regeneration} 210 -55 0 0 0.2 0.2 {}
T {latch nmos:
short for a
fast
regeneration} -210 85 0 1 0.2 0.2 {}
T {latch nmos:
short for a
fast
regeneration} 210 85 0 0 0.2 0.2 {}
T {reset to VSS
while CLK low} -375 165 0 0 0.2 0.2 {}
T {reset to VSS
while CLK low} -495 5 0 0 0.2 0.2 {}
T {reset to VSS
while CLK low} 290 165 0 0 0.2 0.2 {}
T {reset to VSS
while CLK low} 410 5 0 0 0.2 0.2 {}
T {NOR latch
series pmos} -510 540 0 0 0.2 0.2 {}
T {NOR latch
series pmos} -510 650 0 0 0.2 0.2 {}
T {NOR latch} -585 905 0 0 0.2 0.2 {}
T {NOR latch} -445 905 0 0 0.2 0.2 {}
T {NOR latch
series pmos} -150 540 0 0 0.2 0.2 {}
T {NOR latch
series pmos} -150 650 0 0 0.2 0.2 {}
T {NOR latch} -225 905 0 0 0.2 0.2 {}
T {NOR latch} -85 905 0 0 0.2 0.2 {}
T {W 2x nmos:
equal edges} 230 580 0 0 0.2 0.2 {}
T {output buffer} 230 740 0 0 0.2 0.2 {}
T {wire to the
calibration
logic} 355 785 0 0 0.2 0.2 {}
C {iopin.sym} -860 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -860 320 0 1 {name=p2 lab=VSS}
C {ipin.sym} -60 -180 0 1 {name=p3 lab=INP}
C {ipin.sym} 60 -180 0 0 {name=p4 lab=INN}
C {ipin.sym} -860 -180 0 0 {name=p5 lab=CLK}
C {opin.sym} 480 680 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -260 0 0 {name=MICp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -100 0 0 {name=MICn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} -630 -180 0 0 {name=w1 lab=CLKB}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=MT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 60 -250 0 0 {name=w2 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -180 0 1 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -40 0 1 {name=M3 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 1 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} -120 -125 0 1 {name=w3 lab=DP}
C {lab_wire.sym} 120 -125 0 0 {name=w4 lab=DN}
C {lab_wire.sym} -120 0 0 1 {name=w5 lab=OP}
C {lab_wire.sym} 120 0 0 0 {name=w6 lab=ON}
C {lab_pin.sym} -125 -88 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 125 -88 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -410 120 0 0 {name=MROP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -530 -40 0 0 {name=MRDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 120 0 1 {name=MRON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 -40 0 1 {name=MRDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 560 0 0 {name=MLQpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 670 0 0 {name=MLQpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 860 0 0 {name=MLQna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 860 0 0 {name=MLQnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -660 520 0 0 {name=l9 sig_type=std_logic lab=OP}
C {lab_wire.sym} -600 615 0 0 {name=w10 lab=MLQM}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 560 0 0 {name=MLBpa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 670 0 0 {name=MLBpb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 860 0 0 {name=MLBna l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 860 0 0 {name=MLBnb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -300 520 0 0 {name=l11 sig_type=std_logic lab=ON}
C {lab_wire.sym} -240 615 0 0 {name=w12 lab=MLBM}
C {lab_wire.sym} -380 780 0 0 {name=w13 lab=Q}
C {lab_wire.sym} 0 780 0 0 {name=w14 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 600 0 0 {name=MOp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 760 0 0 {name=MOn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/cap_cpara.sym} 340 740 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
N -720 -290 -720 -440 {}
N -720 -260 -715 -260 {}
N -715 -260 -715 -300 {}
N -715 -300 -720 -300 {}
N -720 -70 -720 320 {}
N -720 -100 -715 -100 {}
N -715 -100 -715 -60 {}
N -715 -60 -720 -60 {}
N -720 -230 -720 -180 {}
N -720 -180 -720 -130 {}
N -760 -260 -780 -260 {}
N -780 -260 -780 -180 {}
N -780 -180 -780 -100 {}
N -780 -100 -760 -100 {}
N -860 -180 -780 -180 {}
N -720 -180 -570 -180 {}
N 0 -350 0 -440 {}
N 0 -320 5 -320 {}
N 5 -320 5 -360 {}
N 5 -360 0 -360 {}
N 0 -290 0 -250 {}
N -120 -250 0 -250 {}
N 0 -250 120 -250 {}
N -120 -210 -120 -250 {}
N 120 -210 120 -250 {}
N -60 -180 -80 -180 {}
N 60 -180 80 -180 {}
N -120 -150 -120 -110 {}
N -120 -110 -120 -70 {}
N 120 -150 120 -110 {}
N 120 -110 120 -70 {}
N -120 -10 -120 10 {}
N -120 10 -120 50 {}
N -120 50 -120 70 {}
N 120 -10 120 30 {}
N 120 30 120 50 {}
N 120 50 120 70 {}
N -80 -40 -70 -40 {}
N -70 -40 -70 30 {}
N -70 30 -70 100 {}
N -70 100 -80 100 {}
N 80 -40 70 -40 {}
N 70 -40 70 10 {}
N 70 10 70 100 {}
N 70 100 80 100 {}
N -120 10 70 10 {}
N 120 30 -70 30 {}
N -120 130 -120 320 {}
N -120 100 -125 100 {}
N -125 100 -125 140 {}
N -125 140 -120 140 {}
N 120 130 120 320 {}
N 120 100 125 100 {}
N 125 100 125 140 {}
N 125 140 120 140 {}
N -120 -180 -125 -180 {}
N 120 -180 125 -180 {}
N -125 -180 -125 -440 {}
N 125 -180 125 -440 {}
N -120 -40 -125 -40 {}
N -125 -40 -125 -88 {}
N 120 -40 125 -40 {}
N 125 -40 125 -88 {}
N -120 -110 -510 -110 {}
N -510 -110 -510 -70 {}
N 120 -110 510 -110 {}
N 510 -110 510 -70 {}
N -120 50 -390 50 {}
N -390 50 -390 90 {}
N 120 50 390 50 {}
N 390 50 390 90 {}
N -390 150 -390 320 {}
N -390 120 -385 120 {}
N -385 120 -385 160 {}
N -385 160 -390 160 {}
N -510 -10 -510 320 {}
N -510 -40 -505 -40 {}
N -505 -40 -505 0 {}
N -505 0 -510 0 {}
N 390 150 390 320 {}
N 390 120 385 120 {}
N 385 120 385 160 {}
N 385 160 390 160 {}
N 510 -10 510 320 {}
N 510 -40 505 -40 {}
N 505 -40 505 0 {}
N 505 0 510 0 {}
N -570 -390 -570 -180 {}
N -570 -180 -570 -40 {}
N -570 -40 -570 120 {}
N -570 -40 -550 -40 {}
N -570 120 -430 120 {}
N -570 -390 -60 -390 {}
N -60 -390 570 -390 {}
N -60 -390 -60 -320 {}
N -60 -320 -40 -320 {}
N 570 -390 570 -40 {}
N 570 -40 570 120 {}
N 570 -40 550 -40 {}
N 570 120 430 120 {}
N -600 530 -600 420 {}
N -600 560 -595 560 {}
N -595 560 -595 520 {}
N -595 520 -600 520 {}
N -600 590 -600 640 {}
N -600 670 -595 670 {}
N -595 670 -595 560 {}
N -600 700 -600 780 {}
N -600 780 -600 830 {}
N -600 780 -460 780 {}
N -460 780 -460 830 {}
N -600 890 -600 1000 {}
N -600 860 -595 860 {}
N -595 860 -595 900 {}
N -595 900 -600 900 {}
N -460 890 -460 1000 {}
N -460 860 -455 860 {}
N -455 860 -455 900 {}
N -455 900 -460 900 {}
N -640 560 -660 560 {}
N -660 560 -660 860 {}
N -660 860 -640 860 {}
N -660 560 -660 520 {}
N -640 670 -690 670 {}
N -690 670 -690 920 {}
N -690 920 -510 920 {}
N -510 920 -510 860 {}
N -510 860 -500 860 {}
N -240 530 -240 420 {}
N -240 560 -235 560 {}
N -235 560 -235 520 {}
N -235 520 -240 520 {}
N -240 590 -240 640 {}
N -240 670 -235 670 {}
N -235 670 -235 560 {}
N -240 700 -240 780 {}
N -240 780 -240 830 {}
N -240 780 -100 780 {}
N -100 780 -100 830 {}
N -240 890 -240 1000 {}
N -240 860 -235 860 {}
N -235 860 -235 900 {}
N -235 900 -240 900 {}
N -100 890 -100 1000 {}
N -100 860 -95 860 {}
N -95 860 -95 900 {}
N -95 900 -100 900 {}
N -280 560 -300 560 {}
N -300 560 -300 860 {}
N -300 860 -280 860 {}
N -300 560 -300 520 {}
N -280 670 -330 670 {}
N -330 670 -330 920 {}
N -330 920 -150 920 {}
N -150 920 -150 860 {}
N -150 860 -140 860 {}
N -460 780 -330 780 {}
N -100 780 -60 780 {}
N -60 780 -60 470 {}
N -60 470 -690 470 {}
N -690 470 -690 670 {}
N 140 570 140 420 {}
N 140 600 145 600 {}
N 145 600 145 560 {}
N 145 560 140 560 {}
N 140 790 140 1000 {}
N 140 760 145 760 {}
N 145 760 145 800 {}
N 145 800 140 800 {}
N 140 630 140 680 {}
N 140 680 140 730 {}
N 100 600 80 600 {}
N 80 600 80 680 {}
N 80 680 80 760 {}
N 80 760 100 760 {}
N -60 780 40 780 {}
N 40 780 40 680 {}
N 40 680 80 680 {}
N 140 680 340 680 {}
N 340 680 340 710 {}
N 340 770 340 1000 {}
N 340 680 480 680 {}
N -860 -440 640 -440 {}
N 640 -440 640 420 {}
N 640 420 -600 420 {}
N -860 320 510 320 {}
N -860 320 -860 1000 {}
N -860 1000 340 1000 {}
