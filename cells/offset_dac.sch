v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Offset DAC: 6 binary pmos sources with a half-LSB shift} -760 -800 0 0 0.4 0.4 {}
T {The input inverters sit in one bank at the bottom. D, DB, EN and ENB reach their gates by label.} -760 -740 0 0 0.25 0.25 {}
T {EN low: opens
the IREF path,
pmos half of the
gate} -525 -580 0 0 0.2 0.2 {}
T {nmos half of the enable
gate: passes VBP, 0.6 V at
slow, with its gate at VDD} -485 -245 0 0 0.2 0.2 {}
T {ref W/L 130x
unit at L 5u:
step 3.3 mV at
tt} -310 -632 0 0 0.2 0.2 {}
T {EN low:
sources off} -150 -632 0 0 0.2 0.2 {}
T {1 unit of 10
um2: DNL
sigma below
0.1 LSB} 180 -635 0 0 0.2 0.2 {}
T {D high:
current to
OUTN} 80 -315 0 1 0.2 0.2 {}
T {D low:
current to
OUTP} 270 -315 0 0 0.2 0.2 {}
T {2 units of
10 um2: DNL
sigma below
0.1 LSB} 520 -635 0 0 0.2 0.2 {}
T {as MSN0} 420 -315 0 1 0.2 0.2 {}
T {as MSP0} 610 -315 0 0 0.2 0.2 {}
T {4 units of
10 um2: DNL
sigma below
0.1 LSB} -500 -135 0 0 0.2 0.2 {}
T {as MSN0} -600 185 0 1 0.2 0.2 {}
T {as MSP0} -410 185 0 0 0.2 0.2 {}
T {8 units of
10 um2: DNL
sigma below
0.1 LSB} -160 -135 0 0 0.2 0.2 {}
T {as MSN0} -260 185 0 1 0.2 0.2 {}
T {as MSP0} -70 185 0 0 0.2 0.2 {}
T {16 units of
10 um2: DNL
sigma below
0.1 LSB} 180 -135 0 0 0.2 0.2 {}
T {as MSN0} 80 185 0 1 0.2 0.2 {}
T {as MSP0} 270 185 0 0 0.2 0.2 {}
T {32 units of
10 um2: DNL
sigma below
0.1 LSB} 520 -135 0 0 0.2 0.2 {}
T {as MSN0} 420 185 0 1 0.2 0.2 {}
T {as MSP0} 610 185 0 0 0.2 0.2 {}
T {one unit into
OUTN: half LSB
shift after
the search} 570 388 0 0 0.2 0.2 {}
T {MUTE low: on
after the
search, same
size as the
steering
switches} 695 705 0 0 0.2 0.2 {}
T {MUTE high: half
unit to VSS
during the
search, so its
source stays
saturated} 470 705 0 1 0.2 0.2 {}
T {gate line
across the
array} 295 675 0 0 0.2 0.2 {}
T {W 2x nmos:
equal edges} -565 390 0 0 0.2 0.2 {}
T {minimum logic
inverter} -565 715 0 0 0.2 0.2 {}
T {W 2x nmos:
equal edges} -325 390 0 0 0.2 0.2 {}
T {minimum logic
inverter} -325 715 0 0 0.2 0.2 {}
T {W 2x nmos:
equal edges} -85 390 0 0 0.2 0.2 {}
T {minimum logic
inverter} -85 715 0 0 0.2 0.2 {}
T {W 2x nmos:
equal edges} 155 390 0 0 0.2 0.2 {}
T {minimum logic
inverter} 155 715 0 0 0.2 0.2 {}
T {W 2x nmos:
equal edges} -525 930 0 0 0.2 0.2 {}
T {minimum logic
inverter} -525 1255 0 0 0.2 0.2 {}
T {W 2x nmos:
equal edges} -285 930 0 0 0.2 0.2 {}
T {minimum logic
inverter} -285 1255 0 0 0.2 0.2 {}
T {W 2x nmos:
equal edges} -45 930 0 0 0.2 0.2 {}
T {minimum logic
inverter} -45 1255 0 0 0.2 0.2 {}
C {iopin.sym} -760 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -760 820 0 1 {name=p2 lab=VSS}
C {ipin.sym} -420 590 0 0 {name=p3 lab=D0}
C {ipin.sym} -180 590 0 0 {name=p4 lab=D1}
C {ipin.sym} 60 590 0 0 {name=p5 lab=D2}
C {ipin.sym} -620 1130 0 0 {name=p6 lab=D3}
C {ipin.sym} -380 1130 0 0 {name=p7 lab=D4}
C {ipin.sym} -140 1130 0 0 {name=p8 lab=D5}
C {iopin.sym} -760 -390 0 1 {name=p9 lab=IREF}
C {opin.sym} 960 270 0 0 {name=p10 lab=OUTP}
C {opin.sym} 920 460 0 0 {name=p11 lab=OUTN}
C {ipin.sym} -660 590 0 0 {name=p12 lab=EN}
C {ipin.sym} 550 730 0 0 {name=p13 lab=MUTE}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -470 0 0 {name=MS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -310 0 0 {name=MSn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -535 -210 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -470 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -580 -310 0 0 {name=l3 sig_type=std_logic lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 -510 0 0 {name=MR l=5u w=65u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=14.3p ad=14.3p ps=80.2u pd=80.2u}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -510 0 0 {name=MU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -200 -510 0 0 {name=l4 sig_type=std_logic lab=EN}
C {lab_wire.sym} -100 -390 0 0 {name=w5 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -510 0 0 {name=MC0 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 -360 0 1 {name=MSN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -360 0 0 {name=MSP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 130 -360 0 1 {name=l6 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 220 -360 0 0 {name=l7 sig_type=std_logic lab=D0}
C {lab_wire.sym} 220 -430 0 0 {name=w8 lab=T0}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 -510 0 0 {name=MC1 l=10u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.53p ad=0.53p ps=4.06u pd=4.06u}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -360 0 1 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -360 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 470 -360 0 1 {name=l9 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 560 -360 0 0 {name=l10 sig_type=std_logic lab=D1}
C {lab_wire.sym} 560 -430 0 0 {name=w11 lab=T1}
C {sg13g2_pr/sg13_lv_pmos.sym} -530 -10 0 0 {name=MC2 l=10u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.91p ad=0.91p ps=6.82u pd=6.82u}
C {sg13g2_pr/sg13_lv_pmos.sym} -570 140 0 1 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 140 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -550 140 0 1 {name=l12 sig_type=std_logic lab=DB2}
C {lab_pin.sym} -460 140 0 0 {name=l13 sig_type=std_logic lab=D2}
C {lab_wire.sym} -460 70 0 0 {name=w14 lab=T2}
C {sg13g2_pr/sg13_lv_pmos.sym} -190 -10 0 0 {name=MC3 l=10u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.67p ad=1.67p ps=12.34u pd=12.34u}
C {sg13g2_pr/sg13_lv_pmos.sym} -230 140 0 1 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 140 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -210 140 0 1 {name=l15 sig_type=std_logic lab=DB3}
C {lab_pin.sym} -120 140 0 0 {name=l16 sig_type=std_logic lab=D3}
C {lab_wire.sym} -120 70 0 0 {name=w17 lab=T3}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -10 0 0 {name=MC4 l=10u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.19p ad=3.19p ps=23.38u pd=23.38u}
C {sg13g2_pr/sg13_lv_pmos.sym} 110 140 0 1 {name=MSN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 140 0 0 {name=MSP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 130 140 0 1 {name=l18 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 220 140 0 0 {name=l19 sig_type=std_logic lab=D4}
C {lab_wire.sym} 220 70 0 0 {name=w20 lab=T4}
C {sg13g2_pr/sg13_lv_pmos.sym} 490 -10 0 0 {name=MC5 l=10u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.23p ad=6.23p ps=45.46u pd=45.46u}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 140 0 1 {name=MSN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 140 0 0 {name=MSP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 470 140 0 1 {name=l21 sig_type=std_logic lab=DB5}
C {lab_pin.sym} 560 140 0 0 {name=l22 sig_type=std_logic lab=D5}
C {lab_wire.sym} 560 70 0 0 {name=w23 lab=T5}
C {lab_pin.sym} -650 -70 0 0 {name=l24 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 510 0 0 {name=MCH l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 660 0 0 {name=MSH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 660 0 1 {name=MDH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} 620 590 0 0 {name=w25 lab=TH}
C {sg13g2_pr/cap_cpara.sym} 280 630 0 0 {name=CWB model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 510 0 0 {name=MIEp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 670 0 0 {name=MIEn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -540 590 0 1 {name=l27 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 510 0 0 {name=MI0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 670 0 0 {name=MI0n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -300 590 0 1 {name=l28 sig_type=std_logic lab=DB0}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 510 0 0 {name=MI1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 670 0 0 {name=MI1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -60 590 0 1 {name=l29 sig_type=std_logic lab=DB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 510 0 0 {name=MI2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 670 0 0 {name=MI2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 180 590 0 1 {name=l30 sig_type=std_logic lab=DB2}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 1050 0 0 {name=MI3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 1210 0 0 {name=MI3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -500 1130 0 1 {name=l31 sig_type=std_logic lab=DB3}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 1050 0 0 {name=MI4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 1210 0 0 {name=MI4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -260 1130 0 1 {name=l32 sig_type=std_logic lab=DB4}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 1050 0 0 {name=MI5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1210 0 0 {name=MI5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -20 1130 0 1 {name=l33 sig_type=std_logic lab=DB5}
N -540 -440 -540 -390 {}
N -540 -390 -540 -340 {}
N -540 -470 -535 -470 {}
N -535 -470 -535 -640 {}
N -540 -310 -535 -310 {}
N -535 -310 -535 -210 {}
N -540 -500 -540 -530 {}
N -540 -530 -660 -530 {}
N -660 -530 -660 -390 {}
N -660 -390 -660 -240 {}
N -660 -240 -540 -240 {}
N -540 -240 -540 -280 {}
N -760 -390 -660 -390 {}
N -320 -540 -320 -640 {}
N -320 -510 -315 -510 {}
N -315 -510 -315 -550 {}
N -315 -550 -320 -550 {}
N -360 -510 -380 -510 {}
N -380 -510 -380 -440 {}
N -380 -440 -320 -440 {}
N -320 -480 -320 -390 {}
N -160 -540 -160 -640 {}
N -160 -510 -155 -510 {}
N -155 -510 -155 -550 {}
N -155 -550 -160 -550 {}
N -160 -480 -160 -390 {}
N -540 -390 -320 -390 {}
N -320 -390 -160 -390 {}
N -160 -390 -60 -390 {}
N -60 -390 -60 -570 {}
N 170 -540 170 -640 {}
N 170 -510 175 -510 {}
N 175 -510 175 -550 {}
N 175 -550 170 -550 {}
N 110 -570 110 -510 {}
N 110 -510 130 -510 {}
N 170 -480 170 -430 {}
N 90 -390 90 -430 {}
N 90 -430 170 -430 {}
N 170 -430 260 -430 {}
N 260 -430 260 -390 {}
N 90 -360 85 -360 {}
N 85 -360 85 -640 {}
N 260 -360 265 -360 {}
N 265 -360 265 -640 {}
N 510 -540 510 -640 {}
N 510 -510 515 -510 {}
N 515 -510 515 -550 {}
N 515 -550 510 -550 {}
N 450 -570 450 -510 {}
N 450 -510 470 -510 {}
N 510 -480 510 -430 {}
N 430 -390 430 -430 {}
N 430 -430 510 -430 {}
N 510 -430 600 -430 {}
N 600 -430 600 -390 {}
N 430 -360 425 -360 {}
N 425 -360 425 -640 {}
N 600 -360 605 -360 {}
N 605 -360 605 -640 {}
N -760 -640 -720 -640 {}
N -720 -640 605 -640 {}
N -60 -570 450 -570 {}
N 90 -330 90 -250 {}
N 260 -330 260 -230 {}
N 430 -330 430 -250 {}
N 600 -330 600 -230 {}
N 90 -250 430 -250 {}
N 430 -250 840 -250 {}
N 260 -230 600 -230 {}
N 600 -230 880 -230 {}
N -510 -40 -510 -140 {}
N -510 -10 -505 -10 {}
N -505 -10 -505 -50 {}
N -505 -50 -510 -50 {}
N -570 -70 -570 -10 {}
N -570 -10 -550 -10 {}
N -510 20 -510 70 {}
N -590 110 -590 70 {}
N -590 70 -510 70 {}
N -510 70 -420 70 {}
N -420 70 -420 110 {}
N -590 140 -595 140 {}
N -595 140 -595 -140 {}
N -420 140 -415 140 {}
N -415 140 -415 -140 {}
N -170 -40 -170 -140 {}
N -170 -10 -165 -10 {}
N -165 -10 -165 -50 {}
N -165 -50 -170 -50 {}
N -230 -70 -230 -10 {}
N -230 -10 -210 -10 {}
N -170 20 -170 70 {}
N -250 110 -250 70 {}
N -250 70 -170 70 {}
N -170 70 -80 70 {}
N -80 70 -80 110 {}
N -250 140 -255 140 {}
N -255 140 -255 -140 {}
N -80 140 -75 140 {}
N -75 140 -75 -140 {}
N 170 -40 170 -140 {}
N 170 -10 175 -10 {}
N 175 -10 175 -50 {}
N 175 -50 170 -50 {}
N 110 -70 110 -10 {}
N 110 -10 130 -10 {}
N 170 20 170 70 {}
N 90 110 90 70 {}
N 90 70 170 70 {}
N 170 70 260 70 {}
N 260 70 260 110 {}
N 90 140 85 140 {}
N 85 140 85 -140 {}
N 260 140 265 140 {}
N 265 140 265 -140 {}
N 510 -40 510 -140 {}
N 510 -10 515 -10 {}
N 515 -10 515 -50 {}
N 515 -50 510 -50 {}
N 450 -70 450 -10 {}
N 450 -10 470 -10 {}
N 510 20 510 70 {}
N 430 110 430 70 {}
N 430 70 510 70 {}
N 510 70 600 70 {}
N 600 70 600 110 {}
N 430 140 425 140 {}
N 425 140 425 -140 {}
N 600 140 605 140 {}
N 605 140 605 -140 {}
N -720 -640 -720 -140 {}
N -720 -140 605 -140 {}
N -650 -70 450 -70 {}
N -590 170 -590 250 {}
N -420 170 -420 270 {}
N -250 170 -250 250 {}
N -80 170 -80 270 {}
N 90 170 90 250 {}
N 260 170 260 270 {}
N 430 170 430 250 {}
N 600 170 600 270 {}
N -590 250 -250 250 {}
N -250 250 90 250 {}
N 90 250 430 250 {}
N 430 250 840 250 {}
N -420 270 -80 270 {}
N -80 270 260 270 {}
N 260 270 600 270 {}
N 600 270 880 270 {}
N 840 -250 840 250 {}
N 840 250 840 460 {}
N 880 -230 880 270 {}
N 880 270 960 270 {}
N 560 480 560 380 {}
N 560 510 565 510 {}
N 565 510 565 470 {}
N 565 470 560 470 {}
N 500 450 500 510 {}
N 500 510 520 510 {}
N 560 540 560 590 {}
N 480 630 480 590 {}
N 480 590 560 590 {}
N 560 590 680 590 {}
N 680 590 680 630 {}
N 680 660 685 660 {}
N 685 660 685 380 {}
N 480 690 480 820 {}
N 480 660 475 660 {}
N 475 660 475 700 {}
N 475 700 480 700 {}
N 520 660 560 660 {}
N 560 660 580 660 {}
N 580 660 640 660 {}
N 560 660 560 730 {}
N 550 730 560 730 {}
N 680 690 680 780 {}
N 680 780 840 780 {}
N 840 460 840 780 {}
N 840 460 920 460 {}
N 280 450 500 450 {}
N 280 450 280 600 {}
N 280 660 280 820 {}
N -580 480 -580 380 {}
N -580 510 -575 510 {}
N -575 510 -575 470 {}
N -575 470 -580 470 {}
N -580 700 -580 820 {}
N -580 670 -575 670 {}
N -575 670 -575 710 {}
N -575 710 -580 710 {}
N -580 540 -580 590 {}
N -580 590 -580 640 {}
N -620 510 -640 510 {}
N -640 510 -640 590 {}
N -640 590 -640 670 {}
N -640 670 -620 670 {}
N -660 590 -640 590 {}
N -580 590 -540 590 {}
N -340 480 -340 380 {}
N -340 510 -335 510 {}
N -335 510 -335 470 {}
N -335 470 -340 470 {}
N -340 700 -340 820 {}
N -340 670 -335 670 {}
N -335 670 -335 710 {}
N -335 710 -340 710 {}
N -340 540 -340 590 {}
N -340 590 -340 640 {}
N -380 510 -400 510 {}
N -400 510 -400 590 {}
N -400 590 -400 670 {}
N -400 670 -380 670 {}
N -420 590 -400 590 {}
N -340 590 -300 590 {}
N -100 480 -100 380 {}
N -100 510 -95 510 {}
N -95 510 -95 470 {}
N -95 470 -100 470 {}
N -100 700 -100 820 {}
N -100 670 -95 670 {}
N -95 670 -95 710 {}
N -95 710 -100 710 {}
N -100 540 -100 590 {}
N -100 590 -100 640 {}
N -140 510 -160 510 {}
N -160 510 -160 590 {}
N -160 590 -160 670 {}
N -160 670 -140 670 {}
N -180 590 -160 590 {}
N -100 590 -60 590 {}
N 140 480 140 380 {}
N 140 510 145 510 {}
N 145 510 145 470 {}
N 145 470 140 470 {}
N 140 700 140 820 {}
N 140 670 145 670 {}
N 145 670 145 710 {}
N 145 710 140 710 {}
N 140 540 140 590 {}
N 140 590 140 640 {}
N 100 510 80 510 {}
N 80 510 80 590 {}
N 80 590 80 670 {}
N 80 670 100 670 {}
N 60 590 80 590 {}
N 140 590 180 590 {}
N -720 -140 -720 380 {}
N -720 380 685 380 {}
N -760 820 480 820 {}
N -540 1020 -540 920 {}
N -540 1050 -535 1050 {}
N -535 1050 -535 1010 {}
N -535 1010 -540 1010 {}
N -540 1240 -540 1360 {}
N -540 1210 -535 1210 {}
N -535 1210 -535 1250 {}
N -535 1250 -540 1250 {}
N -540 1080 -540 1130 {}
N -540 1130 -540 1180 {}
N -580 1050 -600 1050 {}
N -600 1050 -600 1130 {}
N -600 1130 -600 1210 {}
N -600 1210 -580 1210 {}
N -620 1130 -600 1130 {}
N -540 1130 -500 1130 {}
N -300 1020 -300 920 {}
N -300 1050 -295 1050 {}
N -295 1050 -295 1010 {}
N -295 1010 -300 1010 {}
N -300 1240 -300 1360 {}
N -300 1210 -295 1210 {}
N -295 1210 -295 1250 {}
N -295 1250 -300 1250 {}
N -300 1080 -300 1130 {}
N -300 1130 -300 1180 {}
N -340 1050 -360 1050 {}
N -360 1050 -360 1130 {}
N -360 1130 -360 1210 {}
N -360 1210 -340 1210 {}
N -380 1130 -360 1130 {}
N -300 1130 -260 1130 {}
N -60 1020 -60 920 {}
N -60 1050 -55 1050 {}
N -55 1050 -55 1010 {}
N -55 1010 -60 1010 {}
N -60 1240 -60 1360 {}
N -60 1210 -55 1210 {}
N -55 1210 -55 1250 {}
N -55 1250 -60 1250 {}
N -60 1080 -60 1130 {}
N -60 1130 -60 1180 {}
N -100 1050 -120 1050 {}
N -120 1050 -120 1130 {}
N -120 1130 -120 1210 {}
N -120 1210 -100 1210 {}
N -140 1130 -120 1130 {}
N -60 1130 -20 1130 {}
N -720 380 -720 920 {}
N -720 920 -60 920 {}
N -760 820 -800 820 {}
N -800 820 -800 1360 {}
N -800 1360 -60 1360 {}
