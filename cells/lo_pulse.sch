v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LO pulse with gap and switch driver} -200 -420 0 0 0.4 0.4 {}
T {W 1.5u: three-high
stack, light RC
load} 510 -80 0 0 0.2 0.2 {}
T {W 1.5u: as M1} 510 20 0 0 0.2 0.2 {}
T {W 1.5u: as M1} 510 120 0 0 0.2 0.2 {}
T {L 9.5u: 5 kohm RC gap,
flatter over corners
than gate delays} 40 -130 0 1 0.2 0.2 {}
T {2.5u square: 9 fF sets the
gap with the rppd} 175 3 0 0 0.2 0.2 {}
T {W 1u: pulse end
drives 2u only} 510 -235 0 0 0.2 0.2 {}
T {W 1u: as M4} 750 -235 0 0 0.2 0.2 {}
T {W 1u: as M4} 990 -235 0 0 0.2 0.2 {}
T {W 1.5u: taper stage 1,
equal edges} 35 415 0 0 0.2 0.2 {}
T {W 0.6u: taper stage 1,
fanout about 2.3} 35 730 0 0 0.2 0.2 {}
T {W 3.6u: stage 2, equal
edges} 255 415 0 0 0.2 0.2 {}
T {W 1.5u: stage 2, fanout
about 2.3} 255 730 0 0 0.2 0.2 {}
T {W 8u: stage 3, equal
edges} 475 415 0 0 0.2 0.2 {}
T {W 3.5u: stage 3, fanout
about 2.3} 475 730 0 0 0.2 0.2 {}
T {W 17u: stage 4, equal
edges} 695 415 0 0 0.2 0.2 {}
T {W 7u: stage 4, fanout
about 2.3} 695 730 0 0 0.2 0.2 {}
T {W 32u ng 7: edge below
40 ps at slow} 915 415 0 0 0.2 0.2 {}
T {W 13u ng 7: edge below
40 ps at slow} 915 730 0 0 0.2 0.2 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 240 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 -170 0 0 {name=p3 lab=A}
C {ipin.sym} -200 40 0 0 {name=p4 lab=B}
C {ipin.sym} -200 140 0 0 {name=p5 lab=EN}
C {opin.sym} 1120 600 0 0 {name=p6 lab=LO}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sg13g2_pr/rppd.sym} 60 -110 0 0 {name=R1 w=0.5e-6 l=9.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 160 -30 0 0 {name=C1 model=cap_cmim w=2.5e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 300 -60 0 0 {name=w1 lab=AD}
C {lab_wire.sym} 420 -5 0 0 {name=w2 lab=PM1}
C {lab_wire.sym} 420 95 0 0 {name=w3 lab=PM2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 1000 -110 0 0 {name=w4 lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_wire.sym} 80 600 0 0 {name=w5 lab=D1}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 520 0 0 {name=M10 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.224p ad=1.224p ps=7.88u pd=7.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 680 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_wire.sym} 300 600 0 0 {name=w6 lab=D2}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 520 0 0 {name=M12 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 680 0 0 {name=M11 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_wire.sym} 520 600 0 0 {name=w7 lab=D3}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 520 0 0 {name=M14 l=0.13u w=17u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.78p ad=5.78p ps=34.68u pd=34.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 680 0 0 {name=M13 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.38p ad=2.38p ps=14.68u pd=14.68u}
C {lab_wire.sym} 740 600 0 0 {name=w8 lab=D4}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 520 0 0 {name=M16 l=0.13u w=32u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.7657p ad=6.7657p ps=39.5314u pd=39.5314u}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 680 0 0 {name=M15 l=0.13u w=13u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.7486p ad=2.7486p ps=17.8171u pd=17.8171u}
N -200 -170 60 -170 {}
N 60 -170 60 -140 {}
N 60 -80 60 -60 {}
N 60 -60 160 -60 {}
N 160 0 160 240 {}
N 160 -60 360 -60 {}
N 360 -60 380 -60 {}
N -200 40 340 40 {}
N 340 40 380 40 {}
N -200 140 320 140 {}
N 320 140 380 140 {}
N 420 -30 420 10 {}
N 420 70 420 110 {}
N 420 170 420 240 {}
N 420 -60 425 -60 {}
N 420 40 425 40 {}
N 420 140 425 140 {}
N 425 -60 425 40 {}
N 425 40 425 140 {}
N 425 140 425 240 {}
N -200 240 160 240 {}
N 160 240 420 240 {}
N 420 240 425 240 {}
N 420 -230 420 -300 {}
N 420 -200 425 -200 {}
N 425 -200 425 -240 {}
N 425 -240 420 -240 {}
N 660 -230 660 -300 {}
N 660 -200 665 -200 {}
N 665 -200 665 -240 {}
N 665 -240 660 -240 {}
N 900 -230 900 -300 {}
N 900 -200 905 -200 {}
N 905 -200 905 -240 {}
N 905 -240 900 -240 {}
N -200 -300 420 -300 {}
N 420 -300 660 -300 {}
N 660 -300 900 -300 {}
N 900 -300 1100 -300 {}
N 420 -170 420 -110 {}
N 420 -110 420 -90 {}
N 660 -170 660 -110 {}
N 900 -170 900 -110 {}
N 420 -110 660 -110 {}
N 660 -110 900 -110 {}
N 900 -110 1060 -110 {}
N 360 -60 360 -200 {}
N 360 -200 380 -200 {}
N 340 40 340 -150 {}
N 340 -150 620 -150 {}
N 620 -150 620 -200 {}
N 320 140 320 -130 {}
N 320 -130 860 -130 {}
N 860 -130 860 -200 {}
N 20 490 20 400 {}
N 20 710 20 800 {}
N 20 520 25 520 {}
N 25 520 25 480 {}
N 25 480 20 480 {}
N 20 680 25 680 {}
N 25 680 25 720 {}
N 25 720 20 720 {}
N 20 550 20 600 {}
N 20 600 20 650 {}
N -20 520 -40 520 {}
N -40 520 -40 600 {}
N -40 600 -40 680 {}
N -40 680 -20 680 {}
N 240 490 240 400 {}
N 240 710 240 800 {}
N 240 520 245 520 {}
N 245 520 245 480 {}
N 245 480 240 480 {}
N 240 680 245 680 {}
N 245 680 245 720 {}
N 245 720 240 720 {}
N 240 550 240 600 {}
N 240 600 240 650 {}
N 200 520 180 520 {}
N 180 520 180 600 {}
N 180 600 180 680 {}
N 180 680 200 680 {}
N 20 600 180 600 {}
N 460 490 460 400 {}
N 460 710 460 800 {}
N 460 520 465 520 {}
N 465 520 465 480 {}
N 465 480 460 480 {}
N 460 680 465 680 {}
N 465 680 465 720 {}
N 465 720 460 720 {}
N 460 550 460 600 {}
N 460 600 460 650 {}
N 420 520 400 520 {}
N 400 520 400 600 {}
N 400 600 400 680 {}
N 400 680 420 680 {}
N 240 600 400 600 {}
N 680 490 680 400 {}
N 680 710 680 800 {}
N 680 520 685 520 {}
N 685 520 685 480 {}
N 685 480 680 480 {}
N 680 680 685 680 {}
N 685 680 685 720 {}
N 685 720 680 720 {}
N 680 550 680 600 {}
N 680 600 680 650 {}
N 640 520 620 520 {}
N 620 520 620 600 {}
N 620 600 620 680 {}
N 620 680 640 680 {}
N 460 600 620 600 {}
N 900 490 900 400 {}
N 900 710 900 800 {}
N 900 520 905 520 {}
N 905 520 905 480 {}
N 905 480 900 480 {}
N 900 680 905 680 {}
N 905 680 905 720 {}
N 905 720 900 720 {}
N 900 550 900 600 {}
N 900 600 900 650 {}
N 860 520 840 520 {}
N 840 520 840 600 {}
N 840 600 840 680 {}
N 840 680 860 680 {}
N 680 600 840 600 {}
N 900 600 1120 600 {}
N 1100 -300 1100 400 {}
N 20 400 240 400 {}
N 240 400 460 400 {}
N 460 400 680 400 {}
N 680 400 900 400 {}
N 900 400 1100 400 {}
N -200 240 -200 800 {}
N -200 800 20 800 {}
N 20 800 240 800 {}
N 240 800 460 800 {}
N 460 800 680 800 {}
N 680 800 900 800 {}
N 1060 -110 1060 330 {}
N 1060 330 -40 330 {}
N -40 330 -40 520 {}
