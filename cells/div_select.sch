v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Divider output select} -420 -420 0 0 0.4 0.4 {}
T {W 0.6u: static select} -350 100 0 0 0.2 0.2 {}
T {W 0.3u: static select} -350 180 0 0 0.2 0.2 {}
T {W 0.6u: series pair
drives the bridge} 210 -220 0 0 0.2 0.2 {}
T {W 0.6u: as MPA1} 210 -120 0 0 0.2 0.2 {}
T {W 0.3u: pull-down
has margin} 210 80 0 0 0.2 0.2 {}
T {W 0.3u: as MNA2} 210 180 0 0 0.2 0.2 {}
T {W 0.6u: as MPA1} 630 -220 0 0 0.2 0.2 {}
T {W 0.6u: as MPA1} 630 -120 0 0 0.2 0.2 {}
T {W 0.3u: as MNA2} 630 80 0 0 0.2 0.2 {}
T {W 0.3u: as MNA2} 630 180 0 0 0.2 0.2 {}
C {iopin.sym} -420 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -420 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -420 -20 0 0 {name=p3 lab=A}
C {ipin.sym} -420 20 0 0 {name=p4 lab=B}
C {ipin.sym} -420 240 0 0 {name=p5 lab=SEL}
C {opin.sym} 800 0 0 0 {name=p6 lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 120 0 0 {name=MPS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 200 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_wire.sym} -100 160 0 0 {name=w1 lab=SELB}
N -420 -300 760 -300 {lab=VDD}
N -420 300 760 300 {lab=VSS}
N -100 90 -100 60 {lab=VDD}
N -100 60 -60 60 {lab=VDD}
N -60 60 -60 -300 {lab=VDD}
N -100 150 -100 160 {lab=SELB}
N -100 160 -100 170 {lab=SELB}
N -100 230 -100 300 {lab=VSS}
N -100 120 -70 120 {lab=VDD}
N -70 120 -70 60 {lab=VDD}
N -100 200 -70 200 {lab=VSS}
N -70 200 -70 300 {lab=VSS}
N -420 240 -160 240 {lab=SEL}
N -140 120 -160 120 {lab=SEL}
N -160 120 -160 200 {lab=SEL}
N -160 200 -160 240 {lab=SEL}
N -140 200 -160 200 {lab=SEL}
N 120 -230 120 -300 {lab=VDD}
N 120 -170 120 -130 {lab=pA}
N 120 -70 120 0 {lab=OUT}
N 120 0 120 70 {lab=OUT}
N 120 130 120 170 {lab=nA}
N 120 230 120 300 {lab=VSS}
N 120 -200 150 -200 {lab=VDD}
N 150 -200 150 -300 {lab=VDD}
N 120 -100 150 -100 {lab=VDD}
N 150 -100 150 -200 {lab=VDD}
N 120 100 150 100 {lab=VSS}
N 150 100 150 200 {lab=VSS}
N 120 200 150 200 {lab=VSS}
N 150 200 150 300 {lab=VSS}
N 540 -230 540 -300 {lab=VDD}
N 540 -170 540 -130 {lab=pB}
N 540 -70 540 0 {lab=OUT}
N 540 0 540 70 {lab=OUT}
N 540 130 540 170 {lab=nB}
N 540 230 540 300 {lab=VSS}
N 540 -200 570 -200 {lab=VDD}
N 570 -200 570 -300 {lab=VDD}
N 540 -100 570 -100 {lab=VDD}
N 570 -100 570 -200 {lab=VDD}
N 540 100 570 100 {lab=VSS}
N 570 100 570 200 {lab=VSS}
N 540 200 570 200 {lab=VSS}
N 570 200 570 300 {lab=VSS}
N -420 -20 40 -20 {lab=A}
N 80 -100 40 -100 {lab=A}
N 40 -100 40 -20 {lab=A}
N 40 -20 40 100 {lab=A}
N 40 100 80 100 {lab=A}
N -420 20 460 20 {lab=B}
N 500 -100 460 -100 {lab=B}
N 460 -100 460 20 {lab=B}
N 460 20 460 100 {lab=B}
N 460 100 500 100 {lab=B}
N 80 -200 0 -200 {lab=SEL}
N 0 -200 0 260 {lab=SEL}
N 0 260 480 260 {lab=SEL}
N 480 260 480 200 {lab=SEL}
N 480 200 500 200 {lab=SEL}
N -160 240 -160 260 {lab=SEL}
N -160 260 0 260 {lab=SEL}
N -100 160 60 160 {lab=SELB}
N 60 160 60 200 {lab=SELB}
N 60 200 80 200 {lab=SELB}
N 60 160 440 160 {lab=SELB}
N 440 160 440 -200 {lab=SELB}
N 440 -200 500 -200 {lab=SELB}
N 120 0 540 0 {lab=OUT}
N 540 0 800 0 {lab=OUT}
