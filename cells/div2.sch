v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Divide-by-2 stage} -240 -420 0 0 0.4 0.4 {}
T {W 0.8u: series pair pulls X up
in half a 960 MHz period at slow} 110 -200 0 0 0.2 0.2 {}
T {W 0.8u: as MP1} 110 -100 0 0 0.2 0.2 {}
T {W 0.4u: single pull-down} 110 90 0 0 0.2 0.2 {}
T {W 0.6u: precharges Y
in half a period at slow} 470 -200 0 0 0.2 0.2 {}
T {W 0.6u: series pair
discharges Y at slow} 470 -40 0 0 0.2 0.2 {}
T {W 0.6u: as MN2} 470 110 0 0 0.2 0.2 {}
T {W 0.3u: reset holds Y low
only while CLK is high} 670 80 0 0 0.2 0.2 {}
T {W 0.3u L 0.3u: weak, restores Y
yet loses to MN2 and MR} 700 -240 0 0 0.2 0.2 {}
T {W 0.8u: drives the next
stage's clock at slow} 1080 -200 0 0 0.2 0.2 {}
T {W 0.6u: series pair pulls QB down at slow
clocked side at QB, so Y's precharge
shares no charge onto QB} 1080 -40 0 0 0.2 0.2 {}
T {W 0.6u: as MN4} 1080 110 0 0 0.2 0.2 {}
C {iopin.sym} -240 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -240 300 0 1 {name=p2 lab=VSS}
C {ipin.sym} -240 200 0 0 {name=p3 lab=CLK}
C {ipin.sym} -240 240 0 0 {name=p4 lab=RST}
C {opin.sym} 1410 -100 0 0 {name=p5 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -180 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 100 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 690 20 0 0 {name=MR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -180 0 0 {name=MK l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 970 -180 0 0 {name=MP4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 970 0 0 0 {name=MN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 970 100 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_wire.sym} -80 -250 0 0 {name=w1 lab=QB}
C {lab_wire.sym} 20 -20 0 0 {name=w2 lab=X}
C {lab_wire.sym} 380 -70 0 0 {name=w3 lab=Y}
N -240 -300 1370 -300 {lab=VDD}
N -240 300 1370 300 {lab=VSS}
N 20 -210 20 -300 {lab=VDD}
N 20 -150 20 -110 {lab=n1}
N 20 -50 20 0 {lab=X}
N 20 0 20 50 {lab=X}
N 20 110 20 300 {lab=VSS}
N 20 -180 50 -180 {lab=VDD}
N 50 -180 50 -300 {lab=VDD}
N 20 -80 50 -80 {lab=VDD}
N 50 -80 50 -180 {lab=VDD}
N 20 80 50 80 {lab=VSS}
N 50 80 50 300 {lab=VSS}
N 380 -210 380 -300 {lab=VDD}
N 380 -150 380 -100 {lab=Y}
N 380 -100 380 -30 {lab=Y}
N 380 30 380 70 {lab=n2}
N 380 130 380 300 {lab=VSS}
N 380 -180 410 -180 {lab=VDD}
N 410 -180 410 -300 {lab=VDD}
N 380 0 410 0 {lab=VSS}
N 410 0 410 100 {lab=VSS}
N 380 100 410 100 {lab=VSS}
N 410 100 410 300 {lab=VSS}
N 20 0 340 0 {lab=X}
N 380 -100 660 -100 {lab=Y}
N 660 -100 710 -100 {lab=Y}
N 710 -100 710 -10 {lab=Y}
N 660 -210 660 -300 {lab=VDD}
N 660 -150 660 -100 {lab=Y}
N 660 -180 685 -180 {lab=VDD}
N 685 -180 685 -300 {lab=VDD}
N 620 -180 620 -250 {lab=QB}
N 710 50 710 300 {lab=VSS}
N 710 20 740 20 {lab=VSS}
N 740 20 740 300 {lab=VSS}
N 670 20 650 20 {lab=RST}
N 650 20 650 240 {lab=RST}
N -240 240 650 240 {lab=RST}
N 990 -210 990 -300 {lab=VDD}
N 990 -150 990 -100 {lab=QB}
N 990 -100 990 -30 {lab=QB}
N 990 30 990 70 {lab=n3}
N 990 130 990 300 {lab=VSS}
N 990 -180 1020 -180 {lab=VDD}
N 1020 -180 1020 -300 {lab=VDD}
N 990 0 1020 0 {lab=VSS}
N 1020 0 1020 100 {lab=VSS}
N 990 100 1020 100 {lab=VSS}
N 1020 100 1020 300 {lab=VSS}
N 710 -100 910 -100 {lab=Y}
N 910 -180 910 -100 {lab=Y}
N 910 -100 910 100 {lab=Y}
N 910 -180 950 -180 {lab=Y}
N 910 100 950 100 {lab=Y}
N -240 200 -40 200 {lab=CLK}
N -40 200 320 200 {lab=CLK}
N 320 200 930 200 {lab=CLK}
N -20 -80 -40 -80 {lab=CLK}
N -40 -80 -40 200 {lab=CLK}
N 340 -180 320 -180 {lab=CLK}
N 320 -180 320 100 {lab=CLK}
N 320 100 320 200 {lab=CLK}
N 340 100 320 100 {lab=CLK}
N 950 0 930 0 {lab=CLK}
N 930 0 930 200 {lab=CLK}
N 990 -100 1110 -100 {lab=QB}
N 1110 -100 1410 -100 {lab=QB}
N 1110 -100 1110 -250 {lab=QB}
N 1110 -250 620 -250 {lab=QB}
N 620 -250 -80 -250 {lab=QB}
N -80 -250 -80 -180 {lab=QB}
N -80 -180 -80 80 {lab=QB}
N -80 -180 -20 -180 {lab=QB}
N -80 80 -20 80 {lab=QB}
