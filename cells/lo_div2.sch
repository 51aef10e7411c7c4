v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {LO clock receiver and quadrature divider} -900 -760 0 0 0.4 0.4 {}
T {Each row runs left to right. CKP, CKN, EN and ENB reach their gates by label, and so do XN, XP, S1, S1B, S2 and S2B where a wire would cross a row.} -900 -700 0 0 0.25 0.25 {}
T {W 0.6u:
static enable} -685 -590 0 0 0.2 0.2 {}
T {W 0.3u:
static enable} -685 -245 0 0 0.2 0.2 {}
T {W 2u: clock
input, about
5 fF on the
source} -345 -595 0 0 0.2 0.2 {}
T {W 2u: clock
input, about
5 fF on the
source} -145 -595 0 0 0.2 0.2 {}
T {W 2u: stack
matches NOR
rise} -270 -370 0 0 0.2 0.2 {}
T {W 2u: stack
matches NOR
rise} -270 -270 0 0 0.2 0.2 {}
T {W 4u: series
pair matches
NAND fall} 290 -520 0 0 0.2 0.2 {}
T {W 4u: series
pair matches
NAND fall} 290 -430 0 0 0.2 0.2 {}
T {W 1u: matches
NAND pull-up} 215 -225 0 0 0.2 0.2 {}
T {W 1u: matches
NAND pull-up} 455 -225 0 0 0.2 0.2 {}
T {W 1.2u: weak
cross-
coupling} -705 -110 0 0 0.2 0.2 {}
T {W 0.6u: weak
cross-
coupling
aligns phases} -705 235 0 0 0.2 0.2 {}
T {W 1.2u: weak
cross-
coupling} -425 -110 0 0 0.2 0.2 {}
T {W 0.6u: weak
cross-
coupling
aligns phases} -425 235 0 0 0.2 0.2 {}
T {W 4u: equal
rise and fall} -105 -110 0 0 0.2 0.2 {}
T {W 2u: drives
about 15 fF
of latch
clock} -105 235 0 0 0.2 0.2 {}
T {latch clock
wiring} 15 175 0 0 0.2 0.2 {}
T {W 1.2u: weak
cross-
coupling} 195 -110 0 0 0.2 0.2 {}
T {W 0.6u: weak
cross-
coupling
removes skew} 195 235 0 0 0.2 0.2 {}
T {W 4u: equal
rise and fall} -705 370 0 0 0.2 0.2 {}
T {W 2u: drives
about 15 fF
of latch
clock} -705 715 0 0 0.2 0.2 {}
T {latch clock
wiring} -585 655 0 0 0.2 0.2 {}
T {W 1.2u: weak
cross-
coupling} -405 370 0 0 0.2 0.2 {}
T {W 0.6u: weak
cross-
coupling
removes skew} -405 715 0 0 0.2 0.2 {}
T {W 2.4u:
stacked
pull-up} -610 910 0 0 0.2 0.2 {}
T {W 2.4u:
stacked
pull-up} -610 1000 0 0 0.2 0.2 {}
T {W 1.2u:
toggles at
1.92 GHz at
slow} -610 1180 0 0 0.2 0.2 {}
T {W 1.2u:
toggles at
1.92 GHz at
slow} -610 1270 0 0 0.2 0.2 {}
T {W 1u:
clocked
keeper} -450 910 0 1 0.2 0.2 {}
T {W 1u:
clocked
keeper} -450 1000 0 1 0.2 0.2 {}
T {W 0.5u:
clocked
keeper, no
contention} -450 1180 0 1 0.2 0.2 {}
T {W 0.5u:
clocked
keeper, no
contention} -450 1270 0 1 0.2 0.2 {}
T {W 1u:
clocked
keeper} -110 910 0 1 0.2 0.2 {}
T {W 1u:
clocked
keeper} -110 1000 0 1 0.2 0.2 {}
T {W 0.5u:
clocked
keeper, no
contention} -110 1180 0 1 0.2 0.2 {}
T {W 0.5u:
clocked
keeper, no
contention} -110 1270 0 1 0.2 0.2 {}
T {W 2.4u:
stacked
pull-up} 410 910 0 0 0.2 0.2 {}
T {W 2.4u:
stacked
pull-up} 410 1000 0 0 0.2 0.2 {}
T {W 1.2u:
toggles at
1.92 GHz at
slow} 410 1180 0 0 0.2 0.2 {}
T {W 1.2u:
toggles at
1.92 GHz at
slow} 410 1270 0 0 0.2 0.2 {}
T {W 0.6u:
overrides
keeper stack
at reset} 555 1295 0 0 0.2 0.2 {}
T {W 1.2u:
overrides
keeper stack
at reset} 755 850 0 0 0.2 0.2 {}
T {W 2.4u:
stacked
pull-up} -610 1550 0 0 0.2 0.2 {}
T {W 2.4u:
stacked
pull-up} -610 1640 0 0 0.2 0.2 {}
T {W 1.2u:
toggles at
1.92 GHz at
slow} -610 1820 0 0 0.2 0.2 {}
T {W 1.2u:
toggles at
1.92 GHz at
slow} -610 1910 0 0 0.2 0.2 {}
T {W 1u:
clocked
keeper} -450 1550 0 1 0.2 0.2 {}
T {W 1u:
clocked
keeper} -450 1640 0 1 0.2 0.2 {}
T {W 0.5u:
clocked
keeper, no
contention} -450 1820 0 1 0.2 0.2 {}
T {W 0.5u:
clocked
keeper, no
contention} -450 1910 0 1 0.2 0.2 {}
T {W 1u:
clocked
keeper} -110 1550 0 1 0.2 0.2 {}
T {W 1u:
clocked
keeper} -110 1640 0 1 0.2 0.2 {}
T {W 0.5u:
clocked
keeper, no
contention} -110 1820 0 1 0.2 0.2 {}
T {W 0.5u:
clocked
keeper, no
contention} -110 1910 0 1 0.2 0.2 {}
T {W 2.4u:
stacked
pull-up} 410 1550 0 0 0.2 0.2 {}
T {W 2.4u:
stacked
pull-up} 410 1640 0 0 0.2 0.2 {}
T {W 1.2u:
toggles at
1.92 GHz at
slow} 410 1820 0 0 0.2 0.2 {}
T {W 1.2u:
toggles at
1.92 GHz at
slow} 410 1910 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} -705 2125 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} -525 2125 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} -630 2350 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} -630 2450 0 0 0.2 0.2 {}
T {W 4u: equal
rise and fall} -305 2130 0 0 0.2 0.2 {}
T {W 2u: wire,
one RC gap
and one NAND3
input} -305 2475 0 0 0.2 0.2 {}
T {route to two
drivers} -185 2415 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} 35 2125 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} 215 2125 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} 110 2350 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} 110 2450 0 0 0.2 0.2 {}
T {W 4u: equal
rise and fall} 435 2130 0 0 0.2 0.2 {}
T {W 2u: wire,
one RC gap
and one NAND3
input} 435 2475 0 0 0.2 0.2 {}
T {route to two
drivers} 555 2415 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} -705 2665 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} -525 2665 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} -630 2890 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} -630 2990 0 0 0.2 0.2 {}
T {W 4u: equal
rise and fall} -305 2670 0 0 0.2 0.2 {}
T {W 2u: wire,
one RC gap
and one NAND3
input} -305 3015 0 0 0.2 0.2 {}
T {route to two
drivers} -185 2955 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} 35 2665 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} 215 2665 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} 110 2890 0 0 0.2 0.2 {}
T {W 1.2u: sharp
phase edges
at slow} 110 2990 0 0 0.2 0.2 {}
T {W 4u: equal
rise and fall} 435 2670 0 0 0.2 0.2 {}
T {W 2u: wire,
one RC gap
and one NAND3
input} 435 3015 0 0 0.2 0.2 {}
T {route to two
drivers} 555 2955 0 0 0.2 0.2 {}
C {iopin.sym} -900 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -900 -160 0 1 {name=p2 lab=VSS}
C {ipin.sym} -480 -420 0 0 {name=p3 lab=CK2P}
C {ipin.sym} 80 -340 0 0 {name=p4 lab=CK2N}
C {ipin.sym} -800 -380 0 0 {name=p5 lab=EN}
C {opin.sym} -120 2340 0 0 {name=p6 lab=I}
C {opin.sym} 620 2340 0 0 {name=p7 lab=IB}
C {opin.sym} -120 2880 0 0 {name=p8 lab=Q}
C {opin.sym} 620 2880 0 0 {name=p9 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 -470 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -290 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -660 -380 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -490 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -490 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -350 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -250 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} -360 -300 0 0 {name=w2 lab=RXN}
C {lab_pin.sym} -440 -250 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} -210 -490 0 0 {name=l4 sig_type=std_logic lab=EN}
C {lab_pin.sym} -80 -430 0 1 {name=l5 sig_type=std_logic lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -500 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -410 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -270 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -270 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 200 -455 0 0 {name=w6 lab=RXP}
C {lab_pin.sym} 120 -500 0 0 {name=l7 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 360 -270 0 0 {name=l8 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 520 -340 0 1 {name=l9 sig_type=std_logic lab=XP}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 10 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 190 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -820 100 0 0 {name=l10 sig_type=std_logic lab=XN}
C {lab_pin.sym} -680 100 0 1 {name=l11 sig_type=std_logic lab=XP}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 10 0 0 {name=M14 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 190 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -540 100 0 0 {name=l12 sig_type=std_logic lab=XP}
C {lab_pin.sym} -400 100 0 1 {name=l13 sig_type=std_logic lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 10 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 190 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -220 100 0 0 {name=l14 sig_type=std_logic lab=XN}
C {sg13g2_pr/cap_cpara.sym} 0 130 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 10 0 0 {name=M20 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 190 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_wire.sym} -50 100 0 1 {name=w15 lab=CKP}
C {lab_pin.sym} 220 100 0 1 {name=l16 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -900 -120 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 320 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 490 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 670 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -820 580 0 0 {name=l19 sig_type=std_logic lab=XP}
C {sg13g2_pr/cap_cpara.sym} -600 610 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 490 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 670 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_wire.sym} -650 580 0 1 {name=w20 lab=CKN}
C {lab_pin.sym} -380 580 0 1 {name=l21 sig_type=std_logic lab=CKP}
C {lab_pin.sym} -900 360 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 800 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 930 0 0 {name=M27 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 1020 0 0 {name=M28 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 1200 0 0 {name=M29 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 1290 0 0 {name=M30 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_wire.sym} -700 975 0 0 {name=w24 lab=MB_P}
C {lab_wire.sym} -700 1245 0 0 {name=w25 lab=MB_N}
C {lab_pin.sym} -740 1020 0 0 {name=l26 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -740 1200 0 0 {name=l27 sig_type=std_logic lab=CKP}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 930 0 1 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 1020 0 1 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 1200 0 1 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 1290 0 1 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} -360 975 0 1 {name=w28 lab=MD_P}
C {lab_wire.sym} -360 1245 0 1 {name=w29 lab=MD_N}
C {lab_pin.sym} -320 1020 0 1 {name=l30 sig_type=std_logic lab=CKP}
C {lab_pin.sym} -320 1200 0 1 {name=l31 sig_type=std_logic lab=CKN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 930 0 1 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 1 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 1 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1290 0 1 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} -20 975 0 1 {name=w32 lab=MC_P}
C {lab_wire.sym} -20 1245 0 1 {name=w33 lab=MC_N}
C {lab_pin.sym} 20 1020 0 1 {name=l34 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 20 1200 0 1 {name=l35 sig_type=std_logic lab=CKN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 930 0 0 {name=M23 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1020 0 0 {name=M24 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1290 0 0 {name=M26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_wire.sym} 320 975 0 0 {name=w36 lab=MA_P}
C {lab_wire.sym} 320 1245 0 0 {name=w37 lab=MA_N}
C {lab_pin.sym} 280 1020 0 0 {name=l38 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 280 1200 0 0 {name=l39 sig_type=std_logic lab=CKP}
C {lab_pin.sym} -840 1110 0 0 {name=l40 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 100 1110 0 1 {name=l41 sig_type=std_logic lab=S1B}
C {lab_pin.sym} 200 1110 0 0 {name=l42 sig_type=std_logic lab=S2}
C {lab_wire.sym} -640 1110 0 1 {name=w43 lab=S1B}
C {lab_wire.sym} -210 1110 0 1 {name=w44 lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1250 0 0 {name=M55 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 970 0 0 {name=M56 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 600 1110 0 1 {name=l45 sig_type=std_logic lab=S1}
C {lab_pin.sym} 700 970 0 0 {name=l46 sig_type=std_logic lab=EN}
C {lab_pin.sym} 500 1250 0 0 {name=l47 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 780 1150 0 1 {name=l48 sig_type=std_logic lab=S1B}
C {lab_pin.sym} -900 840 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 1380 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 1570 0 0 {name=M43 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 1660 0 0 {name=M44 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 1840 0 0 {name=M45 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 1930 0 0 {name=M46 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_wire.sym} -700 1615 0 0 {name=w51 lab=SB_P}
C {lab_wire.sym} -700 1885 0 0 {name=w52 lab=SB_N}
C {lab_pin.sym} -740 1660 0 0 {name=l53 sig_type=std_logic lab=CKP}
C {lab_pin.sym} -740 1840 0 0 {name=l54 sig_type=std_logic lab=CKN}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 1570 0 1 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 1660 0 1 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 1840 0 1 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 1930 0 1 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} -360 1615 0 1 {name=w55 lab=SD_P}
C {lab_wire.sym} -360 1885 0 1 {name=w56 lab=SD_N}
C {lab_pin.sym} -320 1660 0 1 {name=l57 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -320 1840 0 1 {name=l58 sig_type=std_logic lab=CKP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1570 0 1 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1660 0 1 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1840 0 1 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1930 0 1 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} -20 1615 0 1 {name=w59 lab=SC_P}
C {lab_wire.sym} -20 1885 0 1 {name=w60 lab=SC_N}
C {lab_pin.sym} 20 1660 0 1 {name=l61 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 20 1840 0 1 {name=l62 sig_type=std_logic lab=CKP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1570 0 0 {name=M39 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1660 0 0 {name=M40 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.816p ad=0.816p ps=5.48u pd=5.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1840 0 0 {name=M41 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1930 0 0 {name=M42 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_wire.sym} 320 1615 0 0 {name=w63 lab=SA_P}
C {lab_wire.sym} 320 1885 0 0 {name=w64 lab=SA_N}
C {lab_pin.sym} 280 1660 0 0 {name=l65 sig_type=std_logic lab=CKP}
C {lab_pin.sym} 280 1840 0 0 {name=l66 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -840 1750 0 0 {name=l67 sig_type=std_logic lab=S1}
C {lab_pin.sym} 100 1750 0 1 {name=l68 sig_type=std_logic lab=S2B}
C {lab_pin.sym} 200 1750 0 0 {name=l69 sig_type=std_logic lab=S1B}
C {lab_wire.sym} -640 1750 0 1 {name=w70 lab=S2B}
C {lab_wire.sym} -210 1750 0 1 {name=w71 lab=S2}
C {lab_pin.sym} 360 1750 0 1 {name=l72 sig_type=std_logic lab=S2}
C {lab_pin.sym} -900 1480 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 2020 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 2230 0 0 {name=M59 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 2230 0 0 {name=M60 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 2370 0 0 {name=M57 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 2470 0 0 {name=M58 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_wire.sym} -720 2420 0 0 {name=w75 lab=IM}
C {lab_pin.sym} -820 2300 0 0 {name=l76 sig_type=std_logic lab=S1}
C {lab_pin.sym} -800 2470 0 0 {name=l77 sig_type=std_logic lab=EN}
C {lab_pin.sym} -590 2230 0 0 {name=l78 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 2250 0 0 {name=M62 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 2430 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} -460 2320 0 1 {name=w79 lab=IX}
C {sg13g2_pr/cap_cpara.sym} -200 2370 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2230 0 0 {name=M65 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2230 0 0 {name=M66 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2370 0 0 {name=M63 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2470 0 0 {name=M64 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_wire.sym} 20 2420 0 0 {name=w80 lab=IBM}
C {lab_pin.sym} -80 2300 0 0 {name=l81 sig_type=std_logic lab=S1B}
C {lab_pin.sym} -60 2470 0 0 {name=l82 sig_type=std_logic lab=EN}
C {lab_pin.sym} 150 2230 0 0 {name=l83 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2250 0 0 {name=M68 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2430 0 0 {name=M67 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} 280 2320 0 1 {name=w84 lab=IBX}
C {sg13g2_pr/cap_cpara.sym} 540 2370 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -900 2120 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 2560 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 2770 0 0 {name=M71 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 2770 0 0 {name=M72 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 2910 0 0 {name=M69 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 3010 0 0 {name=M70 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_wire.sym} -720 2960 0 0 {name=w87 lab=QM}
C {lab_pin.sym} -820 2840 0 0 {name=l88 sig_type=std_logic lab=S2}
C {lab_pin.sym} -800 3010 0 0 {name=l89 sig_type=std_logic lab=EN}
C {lab_pin.sym} -590 2770 0 0 {name=l90 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 2790 0 0 {name=M74 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 2970 0 0 {name=M73 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} -460 2860 0 1 {name=w91 lab=QX}
C {sg13g2_pr/cap_cpara.sym} -200 2910 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2770 0 0 {name=M77 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 2770 0 0 {name=M78 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2910 0 0 {name=M75 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3010 0 0 {name=M76 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_wire.sym} 20 2960 0 0 {name=w92 lab=QBM}
C {lab_pin.sym} -80 2840 0 0 {name=l93 sig_type=std_logic lab=S2B}
C {lab_pin.sym} -60 3010 0 0 {name=l94 sig_type=std_logic lab=EN}
C {lab_pin.sym} 150 2770 0 0 {name=l95 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2790 0 0 {name=M80 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2970 0 0 {name=M79 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_wire.sym} 280 2860 0 1 {name=w96 lab=QBX}
C {sg13g2_pr/cap_cpara.sym} 540 2910 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -900 2660 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 3100 0 0 {name=l98 sig_type=std_logic lab=VSS}
N -900 -600 1000 -600 {}
N -900 -160 1000 -160 {}
N -700 -500 -700 -600 {}
N -700 -470 -695 -470 {}
N -695 -470 -695 -510 {}
N -695 -510 -700 -510 {}
N -700 -260 -700 -160 {}
N -700 -290 -695 -290 {}
N -695 -290 -695 -250 {}
N -695 -250 -700 -250 {}
N -700 -440 -700 -380 {}
N -700 -380 -700 -320 {}
N -740 -470 -760 -470 {}
N -760 -470 -760 -380 {}
N -760 -380 -760 -290 {}
N -760 -290 -740 -290 {}
N -800 -380 -760 -380 {}
N -700 -380 -660 -380 {}
N -360 -520 -360 -600 {}
N -360 -490 -355 -490 {}
N -355 -490 -355 -530 {}
N -355 -530 -360 -530 {}
N -160 -520 -160 -600 {}
N -160 -490 -155 -490 {}
N -155 -490 -155 -530 {}
N -155 -530 -160 -530 {}
N -360 -460 -360 -430 {}
N -360 -430 -160 -430 {}
N -160 -430 -160 -460 {}
N -360 -430 -360 -380 {}
N -360 -320 -360 -280 {}
N -360 -220 -360 -160 {}
N -360 -350 -355 -350 {}
N -360 -250 -355 -250 {}
N -355 -350 -355 -250 {}
N -355 -250 -355 -160 {}
N -480 -420 -420 -420 {}
N -400 -490 -420 -490 {}
N -420 -490 -420 -420 {}
N -420 -420 -420 -350 {}
N -420 -350 -400 -350 {}
N -400 -250 -440 -250 {}
N -200 -490 -210 -490 {}
N -160 -430 -80 -430 {}
N 200 -530 200 -600 {}
N 200 -500 205 -500 {}
N 205 -500 205 -540 {}
N 205 -540 200 -540 {}
N 200 -470 200 -440 {}
N 200 -410 205 -410 {}
N 205 -410 205 -500 {}
N 200 -380 200 -340 {}
N 200 -340 200 -300 {}
N 200 -340 440 -340 {}
N 440 -340 440 -300 {}
N 200 -240 200 -160 {}
N 200 -270 205 -270 {}
N 205 -270 205 -230 {}
N 205 -230 200 -230 {}
N 440 -240 440 -160 {}
N 440 -270 445 -270 {}
N 445 -270 445 -230 {}
N 445 -230 440 -230 {}
N 80 -340 140 -340 {}
N 160 -410 140 -410 {}
N 140 -410 140 -340 {}
N 140 -340 140 -270 {}
N 140 -270 160 -270 {}
N 160 -500 120 -500 {}
N 400 -270 360 -270 {}
N 440 -340 520 -340 {}
N -720 -20 -720 -120 {}
N -720 10 -715 10 {}
N -715 10 -715 -30 {}
N -715 -30 -720 -30 {}
N -720 220 -720 320 {}
N -720 190 -715 190 {}
N -715 190 -715 230 {}
N -715 230 -720 230 {}
N -720 40 -720 100 {}
N -720 100 -720 160 {}
N -760 10 -780 10 {}
N -780 10 -780 100 {}
N -780 100 -780 190 {}
N -780 190 -760 190 {}
N -780 100 -820 100 {}
N -720 100 -680 100 {}
N -440 -20 -440 -120 {}
N -440 10 -435 10 {}
N -435 10 -435 -30 {}
N -435 -30 -440 -30 {}
N -440 220 -440 320 {}
N -440 190 -435 190 {}
N -435 190 -435 230 {}
N -435 230 -440 230 {}
N -440 40 -440 100 {}
N -440 100 -440 160 {}
N -480 10 -500 10 {}
N -500 10 -500 100 {}
N -500 100 -500 190 {}
N -500 190 -480 190 {}
N -500 100 -540 100 {}
N -440 100 -400 100 {}
N -120 -20 -120 -120 {}
N -120 10 -115 10 {}
N -115 10 -115 -30 {}
N -115 -30 -120 -30 {}
N -120 220 -120 320 {}
N -120 190 -115 190 {}
N -115 190 -115 230 {}
N -115 230 -120 230 {}
N -120 40 -120 100 {}
N -120 100 -120 160 {}
N -160 10 -180 10 {}
N -180 10 -180 100 {}
N -180 100 -180 190 {}
N -180 190 -160 190 {}
N -180 100 -220 100 {}
N 180 -20 180 -120 {}
N 180 10 185 10 {}
N 185 10 185 -30 {}
N 185 -30 180 -30 {}
N 180 220 180 320 {}
N 180 190 185 190 {}
N 185 190 185 230 {}
N 185 230 180 230 {}
N 180 40 180 100 {}
N 180 100 180 160 {}
N 140 10 120 10 {}
N 120 10 120 100 {}
N 120 100 120 190 {}
N 120 190 140 190 {}
N -120 100 0 100 {}
N 0 100 120 100 {}
N 0 160 0 320 {}
N 180 100 220 100 {}
N -900 -120 180 -120 {}
N -900 320 180 320 {}
N -720 460 -720 360 {}
N -720 490 -715 490 {}
N -715 490 -715 450 {}
N -715 450 -720 450 {}
N -720 700 -720 800 {}
N -720 670 -715 670 {}
N -715 670 -715 710 {}
N -715 710 -720 710 {}
N -720 520 -720 580 {}
N -720 580 -720 640 {}
N -760 490 -780 490 {}
N -780 490 -780 580 {}
N -780 580 -780 670 {}
N -780 670 -760 670 {}
N -780 580 -820 580 {}
N -420 460 -420 360 {}
N -420 490 -415 490 {}
N -415 490 -415 450 {}
N -415 450 -420 450 {}
N -420 700 -420 800 {}
N -420 670 -415 670 {}
N -415 670 -415 710 {}
N -415 710 -420 710 {}
N -420 520 -420 580 {}
N -420 580 -420 640 {}
N -460 490 -480 490 {}
N -480 490 -480 580 {}
N -480 580 -480 670 {}
N -480 670 -460 670 {}
N -720 580 -600 580 {}
N -600 580 -480 580 {}
N -600 640 -600 800 {}
N -420 580 -380 580 {}
N -900 360 -420 360 {}
N -900 800 -420 800 {}
N -700 900 -700 840 {}
N -700 960 -700 990 {}
N -700 1230 -700 1260 {}
N -700 1320 -700 1380 {}
N -700 1050 -700 1110 {}
N -700 1110 -700 1170 {}
N -700 930 -695 930 {}
N -700 1020 -695 1020 {}
N -700 1200 -695 1200 {}
N -700 1290 -695 1290 {}
N -695 1020 -695 930 {}
N -695 930 -695 840 {}
N -695 1200 -695 1290 {}
N -695 1290 -695 1380 {}
N -740 930 -800 930 {}
N -800 930 -800 1110 {}
N -800 1110 -800 1290 {}
N -800 1290 -740 1290 {}
N -360 900 -360 840 {}
N -360 960 -360 990 {}
N -360 1230 -360 1260 {}
N -360 1320 -360 1380 {}
N -360 1050 -360 1110 {}
N -360 1110 -360 1170 {}
N -360 930 -365 930 {}
N -360 1020 -365 1020 {}
N -360 1200 -365 1200 {}
N -360 1290 -365 1290 {}
N -365 1020 -365 930 {}
N -365 930 -365 840 {}
N -365 1200 -365 1290 {}
N -365 1290 -365 1380 {}
N -320 930 -260 930 {}
N -260 930 -260 1110 {}
N -260 1110 -260 1290 {}
N -260 1290 -320 1290 {}
N -20 900 -20 840 {}
N -20 960 -20 990 {}
N -20 1230 -20 1260 {}
N -20 1320 -20 1380 {}
N -20 1050 -20 1110 {}
N -20 1110 -20 1170 {}
N -20 930 -25 930 {}
N -20 1020 -25 1020 {}
N -20 1200 -25 1200 {}
N -20 1290 -25 1290 {}
N -25 1020 -25 930 {}
N -25 930 -25 840 {}
N -25 1200 -25 1290 {}
N -25 1290 -25 1380 {}
N 20 930 80 930 {}
N 80 930 80 1110 {}
N 80 1110 80 1290 {}
N 80 1290 20 1290 {}
N 320 900 320 840 {}
N 320 960 320 990 {}
N 320 1230 320 1260 {}
N 320 1320 320 1380 {}
N 320 1050 320 1110 {}
N 320 1110 320 1170 {}
N 320 930 325 930 {}
N 320 1020 325 1020 {}
N 320 1200 325 1200 {}
N 320 1290 325 1290 {}
N 325 1020 325 930 {}
N 325 930 325 840 {}
N 325 1200 325 1290 {}
N 325 1290 325 1380 {}
N 280 930 220 930 {}
N 220 930 220 1110 {}
N 220 1110 220 1290 {}
N 220 1290 280 1290 {}
N -800 1110 -840 1110 {}
N 80 1110 100 1110 {}
N 220 1110 200 1110 {}
N -700 1110 -360 1110 {}
N -260 1110 -20 1110 {}
N 740 940 740 840 {}
N 740 970 745 970 {}
N 745 970 745 930 {}
N 745 930 740 930 {}
N 540 1280 540 1380 {}
N 540 1250 545 1250 {}
N 545 1250 545 1290 {}
N 545 1290 540 1290 {}
N 320 1110 540 1110 {}
N 540 1110 540 1220 {}
N 540 1110 600 1110 {}
N 740 1000 740 1150 {}
N 740 1150 780 1150 {}
N -900 840 740 840 {}
N -900 1380 740 1380 {}
N -700 1540 -700 1480 {}
N -700 1600 -700 1630 {}
N -700 1870 -700 1900 {}
N -700 1960 -700 2020 {}
N -700 1690 -700 1750 {}
N -700 1750 -700 1810 {}
N -700 1570 -695 1570 {}
N -700 1660 -695 1660 {}
N -700 1840 -695 1840 {}
N -700 1930 -695 1930 {}
N -695 1660 -695 1570 {}
N -695 1570 -695 1480 {}
N -695 1840 -695 1930 {}
N -695 1930 -695 2020 {}
N -740 1570 -800 1570 {}
N -800 1570 -800 1750 {}
N -800 1750 -800 1930 {}
N -800 1930 -740 1930 {}
N -360 1540 -360 1480 {}
N -360 1600 -360 1630 {}
N -360 1870 -360 1900 {}
N -360 1960 -360 2020 {}
N -360 1690 -360 1750 {}
N -360 1750 -360 1810 {}
N -360 1570 -365 1570 {}
N -360 1660 -365 1660 {}
N -360 1840 -365 1840 {}
N -360 1930 -365 1930 {}
N -365 1660 -365 1570 {}
N -365 1570 -365 1480 {}
N -365 1840 -365 1930 {}
N -365 1930 -365 2020 {}
N -320 1570 -260 1570 {}
N -260 1570 -260 1750 {}
N -260 1750 -260 1930 {}
N -260 1930 -320 1930 {}
N -20 1540 -20 1480 {}
N -20 1600 -20 1630 {}
N -20 1870 -20 1900 {}
N -20 1960 -20 2020 {}
N -20 1690 -20 1750 {}
N -20 1750 -20 1810 {}
N -20 1570 -25 1570 {}
N -20 1660 -25 1660 {}
N -20 1840 -25 1840 {}
N -20 1930 -25 1930 {}
N -25 1660 -25 1570 {}
N -25 1570 -25 1480 {}
N -25 1840 -25 1930 {}
N -25 1930 -25 2020 {}
N 20 1570 80 1570 {}
N 80 1570 80 1750 {}
N 80 1750 80 1930 {}
N 80 1930 20 1930 {}
N 320 1540 320 1480 {}
N 320 1600 320 1630 {}
N 320 1870 320 1900 {}
N 320 1960 320 2020 {}
N 320 1690 320 1750 {}
N 320 1750 320 1810 {}
N 320 1570 325 1570 {}
N 320 1660 325 1660 {}
N 320 1840 325 1840 {}
N 320 1930 325 1930 {}
N 325 1660 325 1570 {}
N 325 1570 325 1480 {}
N 325 1840 325 1930 {}
N 325 1930 325 2020 {}
N 280 1570 220 1570 {}
N 220 1570 220 1750 {}
N 220 1750 220 1930 {}
N 220 1930 280 1930 {}
N -800 1750 -840 1750 {}
N 80 1750 100 1750 {}
N 220 1750 200 1750 {}
N -700 1750 -360 1750 {}
N -260 1750 -20 1750 {}
N 320 1750 360 1750 {}
N -900 1480 325 1480 {}
N -900 2020 325 2020 {}
N -720 2200 -720 2120 {}
N -720 2230 -715 2230 {}
N -715 2230 -715 2190 {}
N -715 2190 -720 2190 {}
N -540 2200 -540 2120 {}
N -540 2230 -535 2230 {}
N -535 2230 -535 2190 {}
N -535 2190 -540 2190 {}
N -720 2260 -720 2290 {}
N -720 2290 -540 2290 {}
N -540 2290 -540 2260 {}
N -720 2290 -720 2340 {}
N -720 2400 -720 2440 {}
N -720 2500 -720 2560 {}
N -720 2370 -715 2370 {}
N -720 2470 -715 2470 {}
N -715 2370 -715 2470 {}
N -715 2470 -715 2560 {}
N -760 2230 -780 2230 {}
N -780 2230 -780 2300 {}
N -780 2300 -780 2370 {}
N -780 2370 -760 2370 {}
N -780 2300 -820 2300 {}
N -760 2470 -800 2470 {}
N -580 2230 -590 2230 {}
N -320 2220 -320 2120 {}
N -320 2250 -315 2250 {}
N -315 2250 -315 2210 {}
N -315 2210 -320 2210 {}
N -320 2460 -320 2560 {}
N -320 2430 -315 2430 {}
N -315 2430 -315 2470 {}
N -315 2470 -320 2470 {}
N -320 2280 -320 2340 {}
N -320 2340 -320 2400 {}
N -360 2250 -380 2250 {}
N -380 2250 -380 2340 {}
N -380 2340 -380 2430 {}
N -380 2430 -360 2430 {}
N -540 2290 -460 2290 {}
N -460 2290 -460 2340 {}
N -460 2340 -380 2340 {}
N -320 2340 -200 2340 {}
N -200 2340 -120 2340 {}
N -200 2400 -200 2560 {}
N 20 2200 20 2120 {}
N 20 2230 25 2230 {}
N 25 2230 25 2190 {}
N 25 2190 20 2190 {}
N 200 2200 200 2120 {}
N 200 2230 205 2230 {}
N 205 2230 205 2190 {}
N 205 2190 200 2190 {}
N 20 2260 20 2290 {}
N 20 2290 200 2290 {}
N 200 2290 200 2260 {}
N 20 2290 20 2340 {}
N 20 2400 20 2440 {}
N 20 2500 20 2560 {}
N 20 2370 25 2370 {}
N 20 2470 25 2470 {}
N 25 2370 25 2470 {}
N 25 2470 25 2560 {}
N -20 2230 -40 2230 {}
N -40 2230 -40 2300 {}
N -40 2300 -40 2370 {}
N -40 2370 -20 2370 {}
N -40 2300 -80 2300 {}
N -20 2470 -60 2470 {}
N 160 2230 150 2230 {}
N 420 2220 420 2120 {}
N 420 2250 425 2250 {}
N 425 2250 425 2210 {}
N 425 2210 420 2210 {}
N 420 2460 420 2560 {}
N 420 2430 425 2430 {}
N 425 2430 425 2470 {}
N 425 2470 420 2470 {}
N 420 2280 420 2340 {}
N 420 2340 420 2400 {}
N 380 2250 360 2250 {}
N 360 2250 360 2340 {}
N 360 2340 360 2430 {}
N 360 2430 380 2430 {}
N 200 2290 280 2290 {}
N 280 2290 280 2340 {}
N 280 2340 360 2340 {}
N 420 2340 540 2340 {}
N 540 2340 620 2340 {}
N 540 2400 540 2560 {}
N -900 2120 540 2120 {}
N -900 2560 540 2560 {}
N -720 2740 -720 2660 {}
N -720 2770 -715 2770 {}
N -715 2770 -715 2730 {}
N -715 2730 -720 2730 {}
N -540 2740 -540 2660 {}
N -540 2770 -535 2770 {}
N -535 2770 -535 2730 {}
N -535 2730 -540 2730 {}
N -720 2800 -720 2830 {}
N -720 2830 -540 2830 {}
N -540 2830 -540 2800 {}
N -720 2830 -720 2880 {}
N -720 2940 -720 2980 {}
N -720 3040 -720 3100 {}
N -720 2910 -715 2910 {}
N -720 3010 -715 3010 {}
N -715 2910 -715 3010 {}
N -715 3010 -715 3100 {}
N -760 2770 -780 2770 {}
N -780 2770 -780 2840 {}
N -780 2840 -780 2910 {}
N -780 2910 -760 2910 {}
N -780 2840 -820 2840 {}
N -760 3010 -800 3010 {}
N -580 2770 -590 2770 {}
N -320 2760 -320 2660 {}
N -320 2790 -315 2790 {}
N -315 2790 -315 2750 {}
N -315 2750 -320 2750 {}
N -320 3000 -320 3100 {}
N -320 2970 -315 2970 {}
N -315 2970 -315 3010 {}
N -315 3010 -320 3010 {}
N -320 2820 -320 2880 {}
N -320 2880 -320 2940 {}
N -360 2790 -380 2790 {}
N -380 2790 -380 2880 {}
N -380 2880 -380 2970 {}
N -380 2970 -360 2970 {}
N -540 2830 -460 2830 {}
N -460 2830 -460 2880 {}
N -460 2880 -380 2880 {}
N -320 2880 -200 2880 {}
N -200 2880 -120 2880 {}
N -200 2940 -200 3100 {}
N 20 2740 20 2660 {}
N 20 2770 25 2770 {}
N 25 2770 25 2730 {}
N 25 2730 20 2730 {}
N 200 2740 200 2660 {}
N 200 2770 205 2770 {}
N 205 2770 205 2730 {}
N 205 2730 200 2730 {}
N 20 2800 20 2830 {}
N 20 2830 200 2830 {}
N 200 2830 200 2800 {}
N 20 2830 20 2880 {}
N 20 2940 20 2980 {}
N 20 3040 20 3100 {}
N 20 2910 25 2910 {}
N 20 3010 25 3010 {}
N 25 2910 25 3010 {}
N 25 3010 25 3100 {}
N -20 2770 -40 2770 {}
N -40 2770 -40 2840 {}
N -40 2840 -40 2910 {}
N -40 2910 -20 2910 {}
N -40 2840 -80 2840 {}
N -20 3010 -60 3010 {}
N 160 2770 150 2770 {}
N 420 2760 420 2660 {}
N 420 2790 425 2790 {}
N 425 2790 425 2750 {}
N 425 2750 420 2750 {}
N 420 3000 420 3100 {}
N 420 2970 425 2970 {}
N 425 2970 425 3010 {}
N 425 3010 420 3010 {}
N 420 2820 420 2880 {}
N 420 2880 420 2940 {}
N 380 2790 360 2790 {}
N 360 2790 360 2880 {}
N 360 2880 360 2970 {}
N 360 2970 380 2970 {}
N 200 2830 280 2830 {}
N 280 2830 280 2880 {}
N 280 2880 360 2880 {}
N 420 2880 540 2880 {}
N 540 2880 620 2880 {}
N 540 2940 540 3100 {}
N -900 2660 540 2660 {}
N -900 3100 540 3100 {}
