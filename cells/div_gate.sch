v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Divider clock gate and reset} -240 -340 0 0 0.4 0.4 {}
T {W 0.5u: with MNC
about 1.5 fF on the LO phase} -220 -180 0 0 0.2 0.2 {}
T {W 0.3u: static, holds CK
high while EN is low} 180 -190 0 0 0.2 0.2 {}
T {W 0.5u: LO load} -150 50 0 0 0.2 0.2 {}
T {W 1u: wide so the stack
falls fast at slow} -220 150 0 0 0.2 0.2 {}
T {W 0.6u: static,
drives seven reset gates} 450 20 0 0 0.2 0.2 {}
T {W 0.3u: static} 450 170 0 0 0.2 0.2 {}
C {iopin.sym} -240 -220 0 1 {name=p1 lab=VDD}
C {iopin.sym} -240 220 0 1 {name=p2 lab=VSS}
C {ipin.sym} -240 20 0 0 {name=p3 lab=CLK}
C {ipin.sym} -240 140 0 0 {name=p4 lab=EN}
C {opin.sym} 640 -60 0 0 {name=p5 lab=CK}
C {opin.sym} 640 100 0 0 {name=p6 lab=RST}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -120 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MNE l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 40 0 0 {name=MPR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 160 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
N -240 -220 600 -220 {lab=VDD}
N -240 220 600 220 {lab=VSS}
N 20 -150 20 -220 {lab=VDD}
N 140 -150 140 -220 {lab=VDD}
N 20 -90 20 -60 {lab=CK}
N 20 -60 20 -10 {lab=CK}
N 140 -90 140 -60 {lab=CK}
N 140 -60 20 -60 {lab=CK}
N 20 50 20 110 {lab=n1}
N 20 170 20 220 {lab=VSS}
N 20 -120 50 -120 {lab=VDD}
N 50 -120 50 -220 {lab=VDD}
N 140 -120 170 -120 {lab=VDD}
N 170 -120 170 -220 {lab=VDD}
N 20 20 50 20 {lab=VSS}
N 50 20 50 140 {lab=VSS}
N 20 140 50 140 {lab=VSS}
N 50 140 50 220 {lab=VSS}
N -240 20 -60 20 {lab=CLK}
N -60 20 -20 20 {lab=CLK}
N -20 -120 -60 -120 {lab=CLK}
N -60 -120 -60 20 {lab=CLK}
N -240 140 -100 140 {lab=EN}
N -100 140 -20 140 {lab=EN}
N -100 140 -100 80 {lab=EN}
N -100 80 100 80 {lab=EN}
N 100 80 100 -120 {lab=EN}
N 140 -60 640 -60 {lab=CK}
N 360 10 360 -220 {lab=VDD}
N 360 70 360 100 {lab=RST}
N 360 100 360 130 {lab=RST}
N 360 190 360 220 {lab=VSS}
N 360 40 390 40 {lab=VDD}
N 390 40 390 -220 {lab=VDD}
N 360 160 390 160 {lab=VSS}
N 390 160 390 220 {lab=VSS}
N 100 80 280 80 {lab=EN}
N 280 80 280 40 {lab=EN}
N 280 40 320 40 {lab=EN}
N 280 80 280 160 {lab=EN}
N 280 160 320 160 {lab=EN}
N 360 100 640 100 {lab=RST}
