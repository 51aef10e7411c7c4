v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias: constant-gm core, VBN and IREF outputs, DAC reference} -960 -1260 0 0 0.4 0.4 {}
T {ON and OFF from the enable logic reach the switch gates by label, and VZ reaches MPO by label.} -960 -1200 0 0 0.25 0.25 {}
T {EN inverter,
minimum} -725 -1110 0 0 0.2 0.2 {}
T {EN inverter,
minimum} -725 -785 0 0 0.2 0.2 {}
T {NOR of PD
and ENB} -310 -1040 0 0 0.2 0.2 {}
T {NOR of PD
and ENB} -310 -940 0 0 0.2 0.2 {}
T {NOR of PD
and ENB} -385 -745 0 0 0.2 0.2 {}
T {NOR of PD
and ENB} -245 -745 0 0 0.2 0.2 {}
T {OFF
inverter,
minimum} -25 -1110 0 0 0.2 0.2 {}
T {OFF
inverter,
minimum} -25 -785 0 0 0.2 0.2 {}
T {L 8u: under
1 uA once
started} -805 -550 0 0 0.2 0.2 {}
T {off: start-
up idle} -805 -105 0 0 0.2 0.2 {}
T {pulls X low
once VN is
up} -650 -105 0 1 0.2 0.2 {}
T {kick: pulls
mirror gates
low} -445 -105 0 0 0.2 0.2 {}
T {L 0.5u: mirror
accuracy} -90 -450 0 1 0.2 0.2 {}
T {W 0.5u: 50
uA/um like the
Gm device} -10 -105 0 1 0.2 0.2 {}
T {W 4u: low Vsg
at slow} 345 -545 0 0 0.2 0.2 {}
T {K 4: gm of M1
about 1/RS} 355 -105 0 0 0.2 0.2 {}
T {RS 5100 ohm: 23 uA at tt} 160 -8 0 1 0.2 0.2 {}
T {off: core
gate to VSS} -245 -105 0 0 0.2 0.2 {}
T {off: mirror
gates to VDD} 650 -450 0 0 0.2 0.2 {}
T {4x: 91 uA into
the VBN diode
at tt} -410 250 0 0 0.2 0.2 {}
T {VBN diode, W
2u L 0.13u by
interface} -485 595 0 0 0.2 0.2 {}
T {off: VBN to
VSS} -305 595 0 0 0.2 0.2 {}
T {0.14x: 4.3 uA at
tt, the
constant-gm
share of IREF} 170 250 0 0 0.2 0.2 {}
T {L 1u: output
resistance of
the sinks} 70 595 0 1 0.2 0.2 {}
T {IREFI sink
10 uA} 515 595 0 0 0.2 0.2 {}
T {IREFQ sink
10 uA} 715 595 0 0 0.2 0.2 {}
T {off: DAC
gate to VSS} -105 595 0 0 0.2 0.2 {}
T {same as MPZ: adds
the Vgs/R1 current
1:1 into M8} 420 155 0 0 0.2 0.2 {}
T {DAC reference: Vgs of MA over R1 gives about 60% of IREF at tt, so that Rf times IREF holds within 0.87 to 1.11 of typical} -900 790 0 0 0.3 0.3 {}
T {L 1u: mirror
of the Vgs
branch} -565 915 0 1 0.2 0.2 {}
T {follower: VY
stays 0.3 V
below VDD at
slow} -570 1355 0 1 0.2 0.2 {}
T {same as MPZ:
feeds MA the
branch current} -130 1010 0 0 0.2 0.2 {}
T {W/L 8/2: Vgs
about 0.27 V
at tt, falls
with heat} -205 1355 0 0 0.2 0.2 {}
T {R1 46 kOhm: 6
uA at tt, rppd
like Rf so
that Rf/R1
holds over
corners} -400 1390 0 0 0.2 0.2 {}
T {minimum:
off, mirror
gate to VDD} -745 910 0 0 0.2 0.2 {}
T {minimum:
off, VY to
VSS} -25 1355 0 0 0.2 0.2 {}
T {CY 0.6 pF: without it
the loop through MPY
oscillated with the
start-up at fast} 135 1345 0 0 0.2 0.2 {}
T {W/L 0.15/8 as MS1:
weak start-up
pull-up, on while
enabled} 530 1010 0 0 0.2 0.2 {}
T {minimum:
releases the
start-up once VY
rises} 455 1355 0 0 0.2 0.2 {}
T {minimum: pulls
VZ down while
the branch is
off} 715 1355 0 0 0.2 0.2 {}
C {iopin.sym} -960 -1120 0 1 {name=p1 lab=VDD}
C {iopin.sym} -960 1500 0 1 {name=p2 lab=VSS}
C {ipin.sym} -860 -1060 0 0 {name=p3 lab=PD}
C {ipin.sym} -860 -910 0 0 {name=p4 lab=EN}
C {opin.sym} -240 420 0 0 {name=p5 lab=VBN}
C {iopin.sym} 500 440 0 0 {name=p6 lab=IREFI}
C {iopin.sym} 700 440 0 0 {name=p7 lab=IREFQ}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -990 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -830 0 0 {name=ML2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -1020 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -920 0 0 {name=ML4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -790 0 0 {name=ML5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -790 0 0 {name=ML6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_wire.sym} -400 -970 0 0 {name=w1 lab=NA}
C {lab_wire.sym} -670 -910 0 0 {name=w2 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -990 0 0 {name=ML7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -830 0 0 {name=ML8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -910 0 1 {name=l3 sig_type=std_logic lab=OFF}
C {lab_wire.sym} -120 -910 0 0 {name=w4 lab=ON}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -430 0 0 {name=MS1 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 -150 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -900 -290 0 0 {name=l5 sig_type=std_logic lab=OFF}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -150 0 1 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} -730 -220 0 0 {name=w6 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -150 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -430 0 1 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -150 0 1 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -430 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -150 0 0 {name=M2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.455p ad=0.455p ps=4.32u pd=4.32u}
C {lab_wire.sym} 0 -260 0 1 {name=w7 lab=VN}
C {sg13g2_pr/rppd.sym} 170 -50 0 1 {name=RS w=1e-6 l=19.3462e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 260 -100 0 0 {name=w8 lab=VS}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -150 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -300 -150 0 0 {name=l9 sig_type=std_logic lab=OFF}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -430 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 -430 0 0 {name=l10 sig_type=std_logic lab=ON}
C {lab_wire.sym} 480 -320 0 0 {name=w11 lab=VP}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 270 0 0 {name=M5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64p ad=3.64p ps=21.82u pd=21.82u}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 550 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 550 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -360 550 0 0 {name=l12 sig_type=std_logic lab=OFF}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 270 0 0 {name=M7 l=0.5u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1904p ad=0.1904p ps=1.8u pd=1.8u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 550 0 1 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 160 200 0 0 {name=w13 lab=VP}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 550 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 550 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} 80 445 0 1 {name=w14 lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 550 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -160 550 0 0 {name=l15 sig_type=std_logic lab=OFF}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 270 0 1 {name=MPO l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 400 270 0 1 {name=l16 sig_type=std_logic lab=VZ}
C {sg13g2_pr/sg13_lv_pmos.sym} -540 1030 0 1 {name=MPZ l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 1310 0 1 {name=MB l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 1030 0 0 {name=MPY l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1310 0 0 {name=MA l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_wire.sym} -560 1160 0 1 {name=w17 lab=VZ}
C {lab_wire.sym} -220 1220 0 0 {name=w18 lab=VY}
C {lab_wire.sym} -500 1370 0 0 {name=w19 lab=VX}
C {sg13g2_pr/rppd.sym} -500 1430 0 0 {name=R1 w=0.5u l=90u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 1030 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -800 1030 0 0 {name=l20 sig_type=std_logic lab=ON}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1310 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -80 1310 0 0 {name=l21 sig_type=std_logic lab=OFF}
C {sg13g2_pr/cap_cmim.sym} 120 1300 0 0 {name=CY model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1030 0 0 {name=MS5 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1310 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 400 1030 0 0 {name=l22 sig_type=std_logic lab=OFF}
C {lab_wire.sym} 500 1230 0 0 {name=w23 lab=SU}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1310 0 0 {name=MS7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 700 1200 0 1 {name=l24 sig_type=std_logic lab=VZ}
N -740 -1020 -740 -1120 {}
N -740 -990 -735 -990 {}
N -735 -990 -735 -1030 {}
N -735 -1030 -740 -1030 {}
N -740 -800 -740 -680 {}
N -740 -830 -735 -830 {}
N -735 -830 -735 -790 {}
N -735 -790 -740 -790 {}
N -740 -960 -740 -910 {}
N -740 -910 -740 -860 {}
N -780 -990 -800 -990 {}
N -800 -990 -800 -910 {}
N -800 -910 -800 -830 {}
N -800 -830 -780 -830 {}
N -860 -910 -800 -910 {}
N -400 -1050 -400 -1120 {}
N -400 -1020 -395 -1020 {}
N -395 -1020 -395 -1060 {}
N -395 -1060 -400 -1060 {}
N -400 -990 -400 -950 {}
N -400 -920 -395 -920 {}
N -395 -920 -395 -1020 {}
N -400 -890 -400 -860 {}
N -400 -860 -400 -820 {}
N -400 -860 -260 -860 {}
N -260 -860 -260 -820 {}
N -400 -760 -400 -680 {}
N -400 -790 -395 -790 {}
N -395 -790 -395 -750 {}
N -395 -750 -400 -750 {}
N -260 -760 -260 -680 {}
N -260 -790 -255 -790 {}
N -255 -790 -255 -750 {}
N -255 -750 -260 -750 {}
N -440 -1020 -460 -1020 {}
N -460 -1020 -460 -790 {}
N -460 -790 -440 -790 {}
N -860 -1060 -460 -1060 {}
N -460 -1060 -460 -1020 {}
N -440 -920 -490 -920 {}
N -490 -920 -490 -710 {}
N -490 -710 -310 -710 {}
N -310 -710 -310 -790 {}
N -310 -790 -300 -790 {}
N -740 -910 -490 -910 {}
N -40 -1020 -40 -1120 {}
N -40 -990 -35 -990 {}
N -35 -990 -35 -1030 {}
N -35 -1030 -40 -1030 {}
N -40 -800 -40 -680 {}
N -40 -830 -35 -830 {}
N -35 -830 -35 -790 {}
N -35 -790 -40 -790 {}
N -40 -960 -40 -910 {}
N -40 -910 -40 -860 {}
N -80 -990 -100 -990 {}
N -100 -990 -100 -910 {}
N -100 -910 -100 -830 {}
N -100 -830 -80 -830 {}
N -260 -860 -200 -860 {}
N -200 -860 -200 -910 {}
N -200 -910 -100 -910 {}
N -40 -910 20 -910 {}
N -960 -1120 -940 -1120 {}
N -940 -1120 -40 -1120 {}
N -820 -460 -820 -560 {}
N -820 -430 -815 -430 {}
N -815 -430 -815 -470 {}
N -815 -470 -820 -470 {}
N -820 -120 -820 40 {}
N -820 -150 -815 -150 {}
N -815 -150 -815 -110 {}
N -815 -110 -820 -110 {}
N -820 -400 -820 -220 {}
N -820 -220 -820 -180 {}
N -860 -430 -880 -430 {}
N -880 -430 -880 -290 {}
N -880 -290 -880 -150 {}
N -880 -150 -860 -150 {}
N -880 -290 -900 -290 {}
N -820 -220 -640 -220 {}
N -640 -220 -640 -180 {}
N -640 -120 -640 40 {}
N -640 -150 -645 -150 {}
N -645 -150 -645 -110 {}
N -645 -110 -640 -110 {}
N -640 -220 -520 -220 {}
N -520 -220 -520 -150 {}
N -520 -150 -500 -150 {}
N -460 -120 -460 40 {}
N -460 -150 -455 -150 {}
N -455 -150 -455 -110 {}
N -455 -110 -460 -110 {}
N 0 -460 0 -560 {}
N 0 -430 -5 -430 {}
N -5 -430 -5 -470 {}
N -5 -470 0 -470 {}
N 340 -460 340 -560 {}
N 340 -430 345 -430 {}
N 345 -430 345 -470 {}
N 345 -470 340 -470 {}
N 0 -120 0 40 {}
N 0 -150 -5 -150 {}
N -5 -150 -5 -110 {}
N -5 -110 0 -110 {}
N 0 -400 0 -280 {}
N 0 -280 0 -240 {}
N 0 -240 0 -180 {}
N 340 -400 340 -360 {}
N 340 -360 340 -320 {}
N 340 -320 340 -180 {}
N 40 -430 170 -430 {}
N 170 -430 300 -430 {}
N 170 -430 170 -360 {}
N 170 -360 340 -360 {}
N 40 -150 170 -150 {}
N 170 -150 300 -150 {}
N 170 -150 170 -240 {}
N 170 -240 0 -240 {}
N 340 -150 345 -150 {}
N 345 -150 345 40 {}
N 340 -120 340 -100 {}
N 340 -100 170 -100 {}
N 170 -100 170 -80 {}
N 170 -20 170 40 {}
N -460 -180 -460 -360 {}
N -460 -360 170 -360 {}
N -600 -150 -580 -150 {}
N -580 -150 -580 -280 {}
N -580 -280 0 -280 {}
N -260 -120 -260 40 {}
N -260 -150 -255 -150 {}
N -255 -150 -255 -110 {}
N -255 -110 -260 -110 {}
N -260 -180 -260 -280 {}
N 560 -460 560 -560 {}
N 560 -430 565 -430 {}
N 565 -430 565 -470 {}
N 565 -470 560 -470 {}
N 560 -400 560 -320 {}
N 340 -320 560 -320 {}
N 560 -320 800 -320 {}
N 800 -320 800 200 {}
N -500 240 -500 140 {}
N -500 270 -495 270 {}
N -495 270 -495 230 {}
N -495 230 -500 230 {}
N -500 580 -500 740 {}
N -500 550 -495 550 {}
N -495 550 -495 590 {}
N -495 590 -500 590 {}
N -500 300 -500 420 {}
N -500 420 -500 460 {}
N -500 460 -500 520 {}
N -540 550 -560 550 {}
N -560 550 -560 460 {}
N -560 460 -500 460 {}
N -540 270 -560 270 {}
N -560 270 -560 200 {}
N -320 580 -320 740 {}
N -320 550 -315 550 {}
N -315 550 -315 590 {}
N -315 590 -320 590 {}
N -320 520 -320 460 {}
N -320 460 -500 460 {}
N -500 420 -240 420 {}
N 80 240 80 140 {}
N 80 270 85 270 {}
N 85 270 85 230 {}
N 85 230 80 230 {}
N 80 580 80 740 {}
N 80 550 75 550 {}
N 75 550 75 590 {}
N 75 590 80 590 {}
N 80 300 80 430 {}
N 80 430 80 460 {}
N 80 460 80 520 {}
N 40 270 20 270 {}
N 20 270 20 200 {}
N -560 200 20 200 {}
N 20 200 800 200 {}
N 120 550 180 550 {}
N 180 550 460 550 {}
N 180 550 180 460 {}
N 180 460 80 460 {}
N 180 550 180 620 {}
N 180 620 640 620 {}
N 640 620 640 550 {}
N 640 550 660 550 {}
N 500 580 500 740 {}
N 500 550 505 550 {}
N 505 550 505 590 {}
N 505 590 500 590 {}
N 700 580 700 740 {}
N 700 550 705 550 {}
N 705 550 705 590 {}
N 705 590 700 590 {}
N 500 520 500 440 {}
N 700 520 700 440 {}
N -120 580 -120 740 {}
N -120 550 -115 550 {}
N -115 550 -115 590 {}
N -115 590 -120 590 {}
N -120 520 -120 480 {}
N -120 480 80 480 {}
N 360 240 360 140 {}
N 360 270 355 270 {}
N 355 270 355 230 {}
N 355 230 360 230 {}
N 360 300 360 430 {}
N 360 430 80 430 {}
N -560 1000 -560 900 {}
N -560 1030 -565 1030 {}
N -565 1030 -565 990 {}
N -565 990 -560 990 {}
N -220 1000 -220 900 {}
N -220 1030 -215 1030 {}
N -215 1030 -215 990 {}
N -215 990 -220 990 {}
N -220 1340 -220 1500 {}
N -220 1310 -215 1310 {}
N -215 1310 -215 1350 {}
N -215 1350 -220 1350 {}
N -560 1310 -565 1310 {}
N -565 1310 -565 1500 {}
N -560 1060 -560 1100 {}
N -560 1100 -560 1140 {}
N -560 1140 -560 1280 {}
N -220 1060 -220 1200 {}
N -220 1200 -220 1280 {}
N -520 1030 -430 1030 {}
N -430 1030 -260 1030 {}
N -430 1030 -430 1100 {}
N -430 1100 -560 1100 {}
N -220 1200 -490 1200 {}
N -490 1200 -490 1310 {}
N -490 1310 -520 1310 {}
N -560 1340 -560 1370 {}
N -560 1370 -290 1370 {}
N -290 1370 -290 1310 {}
N -290 1310 -260 1310 {}
N -500 1370 -500 1400 {}
N -500 1460 -500 1500 {}
N -760 1000 -760 900 {}
N -760 1030 -755 1030 {}
N -755 1030 -755 990 {}
N -755 990 -760 990 {}
N -760 1060 -760 1140 {}
N -760 1140 -560 1140 {}
N -40 1340 -40 1500 {}
N -40 1310 -35 1310 {}
N -35 1310 -35 1350 {}
N -35 1350 -40 1350 {}
N -40 1280 -40 1200 {}
N -40 1200 -220 1200 {}
N -40 1200 120 1200 {}
N 120 1200 120 1270 {}
N 120 1330 120 1500 {}
N 440 1000 440 900 {}
N 440 1030 445 1030 {}
N 445 1030 445 990 {}
N 445 990 440 990 {}
N 440 1340 440 1500 {}
N 440 1310 445 1310 {}
N 445 1310 445 1350 {}
N 445 1350 440 1350 {}
N 440 1060 440 1230 {}
N 440 1230 440 1280 {}
N 120 1200 380 1200 {}
N 380 1200 380 1310 {}
N 380 1310 400 1310 {}
N 440 1230 640 1230 {}
N 640 1230 640 1310 {}
N 640 1310 660 1310 {}
N 700 1340 700 1500 {}
N 700 1310 705 1310 {}
N 705 1310 705 1350 {}
N 705 1350 700 1350 {}
N 700 1280 700 1200 {}
N -940 -1120 -940 -560 {}
N -940 -560 -940 140 {}
N -940 140 -940 900 {}
N -940 -560 560 -560 {}
N -940 140 360 140 {}
N -940 900 440 900 {}
N -740 -680 960 -680 {}
N 960 -680 960 740 {}
N 960 740 960 1500 {}
N -900 40 345 40 {}
N -900 40 -900 740 {}
N -900 740 960 740 {}
N -960 1500 960 1500 {}
