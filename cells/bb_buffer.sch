v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Baseband buffer: inverter Gm with Rf, Cf feedback, CMFB, replica for the FAST precharge and per-side precharge on PRE} -1000 -300 0 0 0.4 0.4 {}
T {Each half is drawn in two rows, P above and N below the shared bias. Control lines, VBN, SUMR, CX, CW and CMS reach their gates by label, and each row
has its own labelled supply rails.} -1000 -240 0 0 0.25 0.25 {}
T {B node wire
from the
core} -805 155 0 0 0.2 0.2 {}
T {MUTE: as MMP, for
the other B node} -565 155 0 0 0.2 0.2 {}
T {FAST: B node
clamp, 60 ohm
at slow} -365 155 0 0 0.2 0.2 {}
T {series switch, W 8u:
80 ohm at slow beside
Rin 3k; open in the
search so Cin draws no
DAC current, closed on
PRE to hold its B side;
small gate charge at READY} -185 -80 0 0 0.2 0.2 {}
T {FAST: W 4u,
185 ohm at
slow, Cin
bottom plate
to 0 V in 6 ns} -5 95 0 0 0.2 0.2 {}
T {Cin 32p: 1 MHz high-
pass with 5k, bottom
plate toward the B
node, crossed for a
noninverting gain} 100 -120 0 1 0.2 0.2 {}
T {W 8u: charges Cin
well inside FAST
at slow, small
release kick} 335 35 0 0 0.2 0.2 {}
T {W 32u, well on the
switched node: the
precharge path at
slow, where the NMOS
is off at mid-rail} 570 -165 0 0 0.2 0.2 {}
T {Rin 3k: with
the 2k source
sets gain} 780 30 0 0 0.2 0.2 {}
T {2x the diode, L
2u: largest
offset term
through Rf,
sized by area} -865 605 0 0 0.2 0.2 {}
T {SUM wire
to the DAC} -725 605 0 0 0.2 0.2 {}
T {2x the diode, L
1u: its mismatch
reaches the output
through Rf} -545 545 0 0 0.2 0.2 {}
T {Cg 1p: Rb Cg 100
ns, so DAC steps
at the strobe and
settled agree} -395 710 0 1 0.2 0.2 {}
T {Rb 100k: nmos
path corner
1.6 MHz} -230 610 0 0 0.2 0.2 {}
T {EN low: nmos
gate to VSS} -145 905 0 0 0.2 0.2 {}
T {FAST: shorts
Rb, 1 pF in
5 ns} 110 720 0 0 0.2 0.2 {}
T {well on the
switched node:
no body effect
at mid-rail} 175 905 0 0 0.2 0.2 {}
T {Rf: gain 2.8
over Rin plus
2k source} 205 430 0 1 0.2 0.2 {}
T {Cf 0.61p:
second pole 15
MHz with Rf
and the loop} 375 545 0 0 0.2 0.2 {}
T {W 192u L 0.3u:
gm 3 mS in
moderate
inversion} 640 510 0 0 0.2 0.2 {}
T {W 3.6u L 0.13u:
1.8x the VBN
diode, 180 uA} 640 810 0 0 0.2 0.2 {}
T {output wire to
the comparator
and filter} 775 755 0 0 0.2 0.2 {}
T {W 2x nmos:
equal edges} -865 1130 0 0 0.2 0.2 {}
T {minimum logic
inverter} -865 1455 0 0 0.2 0.2 {}
T {W 2x nmos:
equal edges} -585 1130 0 0 0.2 0.2 {}
T {minimum logic
inverter} -585 1455 0 0 0.2 0.2 {}
T {W 48u: 16 mV
drop at tt,
shared so it
degenerates CM
only} -65 1350 0 0 0.2 0.2 {}
T {half of MH:
same drop as
the two halves
see} 335 1125 0 0 0.2 0.2 {}
T {copy of MPP: SUM
level within 3
mV} 535 1170 0 0 0.2 0.2 {}
T {W 3.25u: SUMR within
2.5 mV of SUM at tt,
slow and fast, as Rf
carries the CMFB
current; on only
during FAST} 610 1440 0 0 0.2 0.2 {}
T {replica wire
to both X
nodes} 815 1465 0 0 0.2 0.2 {}
T {replica off
after FAST} 135 1535 0 0 0.2 0.2 {}
T {replica bias
during FAST} 310 1380 0 0 0.2 0.2 {}
T {well on the
switched node:
no body effect
at mid-rail} 375 1535 0 0 0.2 0.2 {}
T {CM sense 200k:
light DM load} -925 2560 0 0 0.2 0.2 {}
T {Cs 50f: zero on
the sense pole,
CM loop 43 to 82
deg} -785 2560 0 0 0.2 0.2 {}
T {CM sense 200k:
light DM load} -645 2560 0 0 0.2 0.2 {}
T {Cs 50f: zero on
the sense pole,
CM loop 43 to 82
deg} -505 2560 0 0 0.2 0.2 {}
T {L 1u with MCP,
MCN: source
mirror matched
by area} -285 2495 0 0 0.2 0.2 {}
T {nmos pair:
0.54 V inputs
at slow} -340 2825 0 1 0.2 0.2 {}
T {reference
side diode} -110 2495 0 1 0.2 0.2 {}
T {nmos pair:
0.54 V inputs
at slow} -30 2830 0 0 0.2 0.2 {}
T {tail 18k: 10
uA at tt} -180 2890 0 0 0.2 0.2 {}
T {copy to the
sink side} 155 2495 0 0 0.2 0.2 {}
T {sink diode, L
2u as MKP, MKN} 155 2775 0 0 0.2 0.2 {}
T {VDD/2
reference
100k} 420 2410 0 0 0.2 0.2 {}
T {VDD/2
reference
100k} 420 2780 0 0 0.2 0.2 {}
T {B node wire
from the
core} -805 3375 0 0 0.2 0.2 {}
T {MUTE: W 10u, 68
ohm at slow; holds
the B node at 0 V
through the
search, no DC path
to SUM} -565 3375 0 0 0.2 0.2 {}
T {FAST: B node
clamp, 60 ohm
at slow} -365 3375 0 0 0.2 0.2 {}
T {series switch, W 8u:
80 ohm at slow beside
Rin 3k; open in the
search so Cin draws no
DAC current, closed on
PRE to hold its B side;
small gate charge at READY} -185 3140 0 0 0.2 0.2 {}
T {FAST: W 4u,
185 ohm at
slow, Cin
bottom plate
to 0 V in 6 ns} -5 3315 0 0 0.2 0.2 {}
T {Cin 32p: 1 MHz high-
pass with 5k, bottom
plate toward the B
node, crossed for a
noninverting gain} 100 3100 0 1 0.2 0.2 {}
T {W 8u: charges Cin
well inside FAST
at slow, small
release kick} 335 3255 0 0 0.2 0.2 {}
T {W 32u, well on the
switched node: the
precharge path at
slow, where the NMOS
is off at mid-rail} 570 3055 0 0 0.2 0.2 {}
T {Rin 3k: with
the 2k source
sets gain} 780 3250 0 0 0.2 0.2 {}
T {2x the diode, L
2u: largest
offset term
through Rf,
sized by area} -865 3825 0 0 0.2 0.2 {}
T {SUM wire
to the DAC} -725 3825 0 0 0.2 0.2 {}
T {2x the diode, L
1u: its mismatch
reaches the output
through Rf} -545 3765 0 0 0.2 0.2 {}
T {Cg 1p: Rb Cg 100
ns, so DAC steps
at the strobe and
settled agree} -395 3930 0 1 0.2 0.2 {}
T {Rb 100k: nmos
path corner
1.6 MHz} -230 3830 0 0 0.2 0.2 {}
T {EN low: nmos
gate to VSS} -145 4125 0 0 0.2 0.2 {}
T {FAST: shorts
Rb, 1 pF in
5 ns} 110 3940 0 0 0.2 0.2 {}
T {well on the
switched node:
no body effect
at mid-rail} 175 4125 0 0 0.2 0.2 {}
T {Rf: gain 2.8
over Rin plus
2k source} 205 3650 0 1 0.2 0.2 {}
T {Cf 0.61p:
second pole 15
MHz with Rf
and the loop} 375 3765 0 0 0.2 0.2 {}
T {W 192u L 0.3u:
gm 3 mS in
moderate
inversion} 640 3730 0 0 0.2 0.2 {}
T {W 3.6u L 0.13u:
1.8x the VBN
diode, 180 uA} 640 4030 0 0 0.2 0.2 {}
T {output wire to
the comparator
and filter} 775 3975 0 0 0.2 0.2 {}
C {iopin.sym} -980 1120 0 1 {name=p1 lab=VDD}
C {iopin.sym} -980 1600 0 1 {name=p2 lab=VSS}
C {ipin.sym} -1000 3300 0 0 {name=p3 lab=INP}
C {ipin.sym} -1000 80 0 0 {name=p4 lab=INN}
C {opin.sym} 860 680 0 0 {name=p5 lab=OUTP}
C {opin.sym} 860 3900 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -1000 530 0 1 {name=p7 lab=SUMP}
C {iopin.sym} -1000 3750 0 1 {name=p8 lab=SUMN}
C {ipin.sym} 180 1350 0 0 {name=p9 lab=VBN}
C {ipin.sym} -180 1920 0 0 {name=p10 lab=MUTE}
C {ipin.sym} -680 1330 0 0 {name=p11 lab=FAST}
C {ipin.sym} -960 1330 0 0 {name=p12 lab=EN}
C {sg13g2_pr/cap_cpara.sym} -820 110 0 0 {name=CWINN model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 110 0 0 {name=MMN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 110 0 0 {name=MFIP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 50 0 0 {name=MXP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -620 110 0 0 {name=l1 sig_type=std_logic lab=MUTE}
C {lab_pin.sym} -420 110 0 0 {name=l2 sig_type=std_logic lab=FAST}
C {lab_pin.sym} -240 50 0 0 {name=l3 sig_type=std_logic lab=SERIESON}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 50 0 0 {name=MFYP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -60 50 0 0 {name=l4 sig_type=std_logic lab=FAST}
C {sg13g2_pr/cap_cmim.sym} 120 -10 0 0 {name=CIP model=cap_cmim w=103u l=103u m=2 spiceprefix=X}
C {lab_wire.sym} -100 20 0 1 {name=w5 lab=YP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -10 0 0 {name=MFXPn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -70 0 0 {name=MFXPp l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.28p ad=7.28p ps=41.82u pd=41.82u}
C {lab_pin.sym} -880 240 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 30 0 0 {name=l7 sig_type=std_logic lab=SUMR}
C {lab_pin.sym} 480 -120 0 0 {name=l8 sig_type=std_logic lab=SUMR}
C {lab_pin.sym} 280 -10 0 0 {name=l9 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 440 -70 0 0 {name=l10 sig_type=std_logic lab=FASTB}
C {sg13g2_pr/rppd.sym} 760 -10 0 0 {name=RIP w=1u l=11.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 240 -40 0 0 {name=w11 lab=XP}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 560 0 0 {name=MKP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/cap_cpara.sym} -740 560 0 0 {name=CWP model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 500 0 0 {name=MCP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -920 560 0 0 {name=l12 sig_type=std_logic lab=CW}
C {lab_pin.sym} -600 500 0 0 {name=l13 sig_type=std_logic lab=CX}
C {sg13g2_pr/cap_cmim.sym} -380 680 0 0 {name=CGP model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -240 750 0 0 {name=RBP w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 860 0 0 {name=MDP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MFBPn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 860 0 0 {name=MFBPp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 70 700 0 1 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -200 860 0 0 {name=l15 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 740 0 0 {name=l16 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 160 910 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 860 0 0 {name=l18 sig_type=std_logic lab=FASTB}
C {sg13g2_pr/rppd.sym} 220 500 0 0 {name=RFP w=1u l=74.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 360 500 0 0 {name=CFP model=cap_cmim w=20.1u l=20.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 530 0 0 {name=MPP l=0.3u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=38.28p ad=38.28p ps=210.4u pd=210.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 830 0 0 {name=MNP l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.954p ad=0.954p ps=6.46u pd=6.46u}
C {lab_wire.sym} -440 530 0 1 {name=w19 lab=SUMP}
C {lab_wire.sym} -280 830 0 0 {name=w20 lab=GNP}
C {sg13g2_pr/cap_cpara.sym} 760 710 0 0 {name=CWOUTP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -900 380 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -900 340 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 1000 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 1250 0 0 {name=MIEp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 1410 0 0 {name=MIEn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -840 1330 0 1 {name=l24 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 1250 0 0 {name=MIFp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 1410 0 0 {name=MIFn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -560 1330 0 1 {name=l25 sig_type=std_logic lab=FASTB}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1250 0 0 {name=MH l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=10.02p ad=10.02p ps=57.34u pd=57.34u}
C {lab_pin.sym} -120 1250 0 0 {name=l27 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -80 1320 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1220 0 0 {name=MHR l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.46p ad=5.46p ps=31.82u pd=31.82u}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1320 0 0 {name=MPR l=0.3u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=38.28p ad=38.28p ps=210.4u pd=210.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1460 0 0 {name=MNR l=0.13u w=3.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.861p ad=0.861p ps=5.935u pd=5.935u}
C {lab_pin.sym} 280 1220 0 0 {name=l29 sig_type=std_logic lab=ENB}
C {lab_wire.sym} 440 1270 0 0 {name=w30 lab=VDDR}
C {sg13g2_pr/cap_cpara.sym} 800 1420 0 0 {name=CWR model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 920 1390 0 1 {name=l31 sig_type=std_logic lab=SUMR}
C {lab_wire.sym} 660 1390 0 1 {name=w32 lab=SUMR}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1490 0 0 {name=MGD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=MGRn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1490 0 0 {name=MGRp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 80 1490 0 0 {name=l33 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 180 1400 0 0 {name=l34 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 360 1540 0 0 {name=l35 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 1490 0 0 {name=l36 sig_type=std_logic lab=FASTB}
C {lab_wire.sym} 250 1460 0 1 {name=w37 lab=GR}
C {sg13g2_pr/rppd.sym} -940 2520 0 0 {name=RCP w=0.5u l=390u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -940 2460 0 0 {name=l38 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} -800 2520 0 0 {name=CSP model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} -800 2460 0 0 {name=l39 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} -660 2520 0 0 {name=RCN w=0.5u l=390u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -660 2460 0 0 {name=l40 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} -520 2520 0 0 {name=CSN model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} -520 2460 0 0 {name=l41 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 2450 0 0 {name=MCX l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 2730 0 0 {name=MCA l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_wire.sym} -380 2680 0 0 {name=w42 lab=CMS}
C {lab_pin.sym} -240 2570 0 1 {name=l43 sig_type=std_logic lab=CX}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 2450 0 1 {name=MCY l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 2730 0 1 {name=MCB l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/rppd.sym} -200 2850 0 0 {name=RCT w=1u l=70u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} -240 2790 0 0 {name=w44 lab=CT}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2450 0 0 {name=MCZ l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2730 0 0 {name=MCW l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_wire.sym} -100 2610 0 1 {name=w45 lab=CY}
C {lab_pin.sym} 200 2580 0 1 {name=l46 sig_type=std_logic lab=CW}
C {sg13g2_pr/rppd.sym} 400 2520 0 0 {name=RRT w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 2740 0 0 {name=RRB w=0.5u l=195u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 340 2720 0 1 {name=w47 lab=REF}
C {lab_pin.sym} -380 2320 0 0 {name=l48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -380 2280 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -380 2920 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -820 3330 0 0 {name=CWINP model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 3330 0 0 {name=MMP l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 3330 0 0 {name=MFIN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 3270 0 0 {name=MXN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} -620 3330 0 0 {name=l51 sig_type=std_logic lab=MUTE}
C {lab_pin.sym} -420 3330 0 0 {name=l52 sig_type=std_logic lab=FAST}
C {lab_pin.sym} -240 3270 0 0 {name=l53 sig_type=std_logic lab=SERIESON}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 3270 0 0 {name=MFYN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -60 3270 0 0 {name=l54 sig_type=std_logic lab=FAST}
C {sg13g2_pr/cap_cmim.sym} 120 3210 0 0 {name=CIN model=cap_cmim w=103u l=103u m=2 spiceprefix=X}
C {lab_wire.sym} -100 3240 0 1 {name=w55 lab=YN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3210 0 0 {name=MFXNn l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 3150 0 0 {name=MFXNp l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.28p ad=7.28p ps=41.82u pd=41.82u}
C {lab_pin.sym} -880 3460 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 3250 0 0 {name=l57 sig_type=std_logic lab=SUMR}
C {lab_pin.sym} 480 3100 0 0 {name=l58 sig_type=std_logic lab=SUMR}
C {lab_pin.sym} 280 3210 0 0 {name=l59 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 440 3150 0 0 {name=l60 sig_type=std_logic lab=FASTB}
C {sg13g2_pr/rppd.sym} 760 3210 0 0 {name=RIN w=1u l=11.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 240 3180 0 0 {name=w61 lab=XN}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 3780 0 0 {name=MKN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/cap_cpara.sym} -740 3780 0 0 {name=CWN model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 3720 0 0 {name=MCN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} -920 3780 0 0 {name=l62 sig_type=std_logic lab=CW}
C {lab_pin.sym} -600 3720 0 0 {name=l63 sig_type=std_logic lab=CX}
C {sg13g2_pr/cap_cmim.sym} -380 3900 0 0 {name=CGN model=cap_cmim w=25.5u l=25.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -240 3970 0 0 {name=RBN w=0.5u l=190u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 4080 0 0 {name=MDN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3960 0 0 {name=MFBNn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 4080 0 0 {name=MFBNp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 70 3920 0 1 {name=l64 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -200 4080 0 0 {name=l65 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 3960 0 0 {name=l66 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 160 4130 0 0 {name=l67 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 120 4080 0 0 {name=l68 sig_type=std_logic lab=FASTB}
C {sg13g2_pr/rppd.sym} 220 3720 0 0 {name=RFN w=1u l=74.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 360 3720 0 0 {name=CFN model=cap_cmim w=20.1u l=20.1u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 3750 0 0 {name=MPN l=0.3u w=192u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=38.28p ad=38.28p ps=210.4u pd=210.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4050 0 0 {name=MNN l=0.13u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.954p ad=0.954p ps=6.46u pd=6.46u}
C {lab_wire.sym} -440 3750 0 1 {name=w69 lab=SUMN}
C {lab_wire.sym} -280 4050 0 0 {name=w70 lab=GNN}
C {sg13g2_pr/cap_cpara.sym} 760 3930 0 0 {name=CWOUTN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -900 3600 0 0 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -900 3560 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -900 4220 0 0 {name=l73 sig_type=std_logic lab=VSS}
N -1000 80 -820 80 {}
N -820 80 -580 80 {}
N -580 80 -380 80 {}
N -380 80 -200 80 {}
N -820 140 -820 240 {}
N -580 140 -580 240 {}
N -580 110 -575 110 {}
N -575 110 -575 150 {}
N -575 150 -580 150 {}
N -380 140 -380 240 {}
N -380 110 -375 110 {}
N -375 110 -375 150 {}
N -375 150 -380 150 {}
N -200 50 -195 50 {}
N -195 50 -195 240 {}
N -20 80 -20 240 {}
N -20 50 -15 50 {}
N -15 50 -15 90 {}
N -15 90 -20 90 {}
N -200 20 -20 20 {}
N -20 20 120 20 {}
N 320 -10 325 -10 {}
N 325 -10 325 240 {}
N -880 240 325 240 {}
N 480 -70 485 -70 {}
N 485 -70 485 -110 {}
N 485 -110 480 -110 {}
N 320 20 320 30 {}
N 320 30 280 30 {}
N 480 -100 480 -120 {}
N 120 -40 320 -40 {}
N 320 -40 480 -40 {}
N 480 -40 760 -40 {}
N 760 20 760 280 {}
N 760 280 -960 280 {}
N -960 280 -960 530 {}
N -880 590 -880 1000 {}
N -880 560 -875 560 {}
N -875 560 -875 600 {}
N -875 600 -880 600 {}
N -740 590 -740 1000 {}
N -560 470 -560 450 {}
N -560 450 -590 450 {}
N -590 450 -590 380 {}
N -560 500 -555 500 {}
N -555 500 -555 340 {}
N -380 650 -380 530 {}
N -380 710 -380 830 {}
N -240 720 -240 700 {}
N -240 700 20 700 {}
N 20 700 20 710 {}
N 20 700 70 700 {}
N -240 780 -240 830 {}
N -160 890 -160 1000 {}
N -160 860 -155 860 {}
N -155 860 -155 900 {}
N -155 900 -160 900 {}
N 20 770 20 780 {}
N 20 780 -30 780 {}
N -30 780 -30 830 {}
N 20 740 25 740 {}
N 25 740 25 1000 {}
N 160 890 160 910 {}
N 160 860 165 860 {}
N 165 860 165 900 {}
N 165 900 160 900 {}
N -960 530 -880 530 {}
N -880 530 -740 530 {}
N -740 530 -560 530 {}
N -560 530 -380 530 {}
N -380 530 220 530 {}
N 220 530 360 530 {}
N 360 530 480 530 {}
N -380 830 -240 830 {}
N -240 830 -160 830 {}
N -160 830 -30 830 {}
N -30 830 160 830 {}
N 160 830 480 830 {}
N 520 500 520 480 {}
N 520 480 490 480 {}
N 490 480 490 380 {}
N 520 530 525 530 {}
N 525 530 525 340 {}
N 520 860 520 1000 {}
N 520 830 525 830 {}
N 525 830 525 870 {}
N 525 870 520 870 {}
N 520 560 520 680 {}
N 520 680 520 800 {}
N 220 470 220 440 {}
N 220 440 360 440 {}
N 360 440 620 440 {}
N 620 440 620 680 {}
N 360 470 360 440 {}
N 520 680 620 680 {}
N 620 680 760 680 {}
N 760 680 860 680 {}
N 760 740 760 1000 {}
N -900 380 490 380 {}
N -900 340 525 340 {}
N -900 1000 760 1000 {}
N -880 1220 -880 1120 {}
N -880 1250 -875 1250 {}
N -875 1250 -875 1210 {}
N -875 1210 -880 1210 {}
N -880 1440 -880 1600 {}
N -880 1410 -875 1410 {}
N -875 1410 -875 1450 {}
N -875 1450 -880 1450 {}
N -880 1280 -880 1330 {}
N -880 1330 -880 1380 {}
N -920 1250 -940 1250 {}
N -940 1250 -940 1330 {}
N -940 1330 -940 1410 {}
N -940 1410 -920 1410 {}
N -960 1330 -940 1330 {}
N -880 1330 -840 1330 {}
N -600 1220 -600 1120 {}
N -600 1250 -595 1250 {}
N -595 1250 -595 1210 {}
N -595 1210 -600 1210 {}
N -600 1440 -600 1600 {}
N -600 1410 -595 1410 {}
N -595 1410 -595 1450 {}
N -595 1450 -600 1450 {}
N -600 1280 -600 1330 {}
N -600 1330 -600 1380 {}
N -640 1250 -660 1250 {}
N -660 1250 -660 1330 {}
N -660 1330 -660 1410 {}
N -660 1410 -640 1410 {}
N -680 1330 -660 1330 {}
N -600 1330 -560 1330 {}
N -80 1220 -80 1120 {}
N -80 1250 -75 1250 {}
N -75 1250 -75 1210 {}
N -75 1210 -80 1210 {}
N -80 1280 -80 1320 {}
N 320 1190 320 1120 {}
N 320 1220 325 1220 {}
N 325 1220 325 1180 {}
N 325 1180 320 1180 {}
N 320 1250 320 1270 {}
N 320 1270 520 1270 {}
N 520 1270 520 1290 {}
N 520 1320 525 1320 {}
N 525 1320 525 1120 {}
N 520 1350 520 1390 {}
N 520 1390 520 1430 {}
N 480 1320 460 1320 {}
N 460 1320 460 1390 {}
N 460 1390 520 1390 {}
N 520 1490 520 1600 {}
N 520 1460 525 1460 {}
N 525 1460 525 1500 {}
N 525 1500 520 1500 {}
N 520 1390 800 1390 {}
N 800 1450 800 1600 {}
N 800 1390 920 1390 {}
N 120 1520 120 1600 {}
N 120 1490 125 1490 {}
N 125 1490 125 1530 {}
N 125 1530 120 1530 {}
N 220 1430 220 1440 {}
N 220 1440 170 1440 {}
N 170 1440 170 1460 {}
N 220 1400 225 1400 {}
N 225 1400 225 1600 {}
N 220 1370 220 1350 {}
N 220 1350 180 1350 {}
N 360 1520 360 1540 {}
N 360 1490 365 1490 {}
N 365 1490 365 1530 {}
N 365 1530 360 1530 {}
N 120 1460 170 1460 {}
N 170 1460 360 1460 {}
N 360 1460 480 1460 {}
N -980 1120 525 1120 {}
N -980 1600 800 1600 {}
N -940 2490 -940 2460 {}
N -940 2550 -940 2620 {}
N -800 2490 -800 2460 {}
N -800 2550 -800 2620 {}
N -660 2490 -660 2460 {}
N -660 2550 -660 2620 {}
N -520 2490 -520 2460 {}
N -520 2550 -520 2620 {}
N -940 2620 -800 2620 {}
N -800 2620 -660 2620 {}
N -660 2620 -520 2620 {}
N -520 2620 -380 2620 {}
N -380 2620 -380 2730 {}
N -380 2730 -340 2730 {}
N -300 2420 -300 2400 {}
N -300 2400 -330 2400 {}
N -330 2400 -330 2320 {}
N -300 2450 -295 2450 {}
N -295 2450 -295 2280 {}
N -300 2480 -300 2570 {}
N -300 2570 -300 2700 {}
N -340 2450 -360 2450 {}
N -360 2450 -360 2570 {}
N -360 2570 -300 2570 {}
N -300 2570 -240 2570 {}
N -100 2420 -100 2400 {}
N -100 2400 -70 2400 {}
N -70 2400 -70 2320 {}
N -100 2450 -105 2450 {}
N -105 2450 -105 2280 {}
N -100 2480 -100 2570 {}
N -100 2570 -100 2700 {}
N -300 2760 -300 2770 {}
N -300 2770 -330 2770 {}
N -330 2770 -330 2790 {}
N -330 2790 -70 2790 {}
N -70 2790 -70 2770 {}
N -70 2770 -100 2770 {}
N -100 2770 -100 2760 {}
N -300 2730 -295 2730 {}
N -295 2730 -295 2920 {}
N -100 2730 -105 2730 {}
N -105 2730 -105 2920 {}
N -200 2790 -200 2820 {}
N -200 2880 -200 2920 {}
N -60 2450 20 2450 {}
N 20 2450 100 2450 {}
N 20 2450 20 2540 {}
N 20 2540 -100 2540 {}
N 140 2420 140 2400 {}
N 140 2400 110 2400 {}
N 110 2400 110 2320 {}
N 140 2450 145 2450 {}
N 145 2450 145 2280 {}
N 140 2480 140 2580 {}
N 140 2580 140 2700 {}
N 100 2730 80 2730 {}
N 80 2730 80 2580 {}
N 80 2580 140 2580 {}
N 140 2580 200 2580 {}
N 140 2760 140 2920 {}
N 140 2730 145 2730 {}
N 145 2730 145 2770 {}
N 145 2770 140 2770 {}
N 400 2490 400 2320 {}
N 400 2550 400 2650 {}
N 400 2650 400 2710 {}
N 400 2770 400 2920 {}
N 400 2650 340 2650 {}
N 340 2650 340 2800 {}
N 340 2800 -40 2800 {}
N -40 2800 -40 2730 {}
N -40 2730 -60 2730 {}
N -380 2320 400 2320 {}
N -380 2280 145 2280 {}
N -380 2920 400 2920 {}
N -1000 3300 -820 3300 {}
N -820 3300 -580 3300 {}
N -580 3300 -380 3300 {}
N -380 3300 -200 3300 {}
N -820 3360 -820 3460 {}
N -580 3360 -580 3460 {}
N -580 3330 -575 3330 {}
N -575 3330 -575 3370 {}
N -575 3370 -580 3370 {}
N -380 3360 -380 3460 {}
N -380 3330 -375 3330 {}
N -375 3330 -375 3370 {}
N -375 3370 -380 3370 {}
N -200 3270 -195 3270 {}
N -195 3270 -195 3460 {}
N -20 3300 -20 3460 {}
N -20 3270 -15 3270 {}
N -15 3270 -15 3310 {}
N -15 3310 -20 3310 {}
N -200 3240 -20 3240 {}
N -20 3240 120 3240 {}
N 320 3210 325 3210 {}
N 325 3210 325 3460 {}
N -880 3460 325 3460 {}
N 480 3150 485 3150 {}
N 485 3150 485 3110 {}
N 485 3110 480 3110 {}
N 320 3240 320 3250 {}
N 320 3250 280 3250 {}
N 480 3120 480 3100 {}
N 120 3180 320 3180 {}
N 320 3180 480 3180 {}
N 480 3180 760 3180 {}
N 760 3240 760 3500 {}
N 760 3500 -960 3500 {}
N -960 3500 -960 3750 {}
N -880 3810 -880 4220 {}
N -880 3780 -875 3780 {}
N -875 3780 -875 3820 {}
N -875 3820 -880 3820 {}
N -740 3810 -740 4220 {}
N -560 3690 -560 3670 {}
N -560 3670 -590 3670 {}
N -590 3670 -590 3600 {}
N -560 3720 -555 3720 {}
N -555 3720 -555 3560 {}
N -380 3870 -380 3750 {}
N -380 3930 -380 4050 {}
N -240 3940 -240 3920 {}
N -240 3920 20 3920 {}
N 20 3920 20 3930 {}
N 20 3920 70 3920 {}
N -240 4000 -240 4050 {}
N -160 4110 -160 4220 {}
N -160 4080 -155 4080 {}
N -155 4080 -155 4120 {}
N -155 4120 -160 4120 {}
N 20 3990 20 4000 {}
N 20 4000 -30 4000 {}
N -30 4000 -30 4050 {}
N 20 3960 25 3960 {}
N 25 3960 25 4220 {}
N 160 4110 160 4130 {}
N 160 4080 165 4080 {}
N 165 4080 165 4120 {}
N 165 4120 160 4120 {}
N -960 3750 -880 3750 {}
N -880 3750 -740 3750 {}
N -740 3750 -560 3750 {}
N -560 3750 -380 3750 {}
N -380 3750 220 3750 {}
N 220 3750 360 3750 {}
N 360 3750 480 3750 {}
N -380 4050 -240 4050 {}
N -240 4050 -160 4050 {}
N -160 4050 -30 4050 {}
N -30 4050 160 4050 {}
N 160 4050 480 4050 {}
N 520 3720 520 3700 {}
N 520 3700 490 3700 {}
N 490 3700 490 3600 {}
N 520 3750 525 3750 {}
N 525 3750 525 3560 {}
N 520 4080 520 4220 {}
N 520 4050 525 4050 {}
N 525 4050 525 4090 {}
N 525 4090 520 4090 {}
N 520 3780 520 3900 {}
N 520 3900 520 4020 {}
N 220 3690 220 3660 {}
N 220 3660 360 3660 {}
N 360 3660 620 3660 {}
N 620 3660 620 3900 {}
N 360 3690 360 3660 {}
N 520 3900 620 3900 {}
N 620 3900 760 3900 {}
N 760 3900 860 3900 {}
N 760 3960 760 4220 {}
N -900 3600 490 3600 {}
N -900 3560 525 3560 {}
N -900 4220 760 4220 {}
N -980 1720 1000 1720 {}
N -980 2200 1000 2200 {}
C {lab_pin.sym} -980 1720 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -980 2200 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {PRE delay and series-switch gate} -980 1660 0 0 0.2 0.2 {}
C {ipin.sym} -940 1930 0 0 {name=p13 lab=PRE}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 1850 0 0 {name=MPEp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 2010 0 0 {name=MPEn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -860 1820 -860 1720 {}
N -860 1850 -855 1850 {}
N -855 1850 -855 1810 {}
N -855 1810 -860 1810 {}
N -860 2040 -860 2200 {}
N -860 2010 -855 2010 {}
N -855 2010 -855 2050 {}
N -855 2050 -860 2050 {}
N -860 1880 -860 1930 {}
N -860 1930 -860 1980 {}
N -900 1850 -920 1850 {}
N -920 1850 -920 1930 {}
N -920 1930 -920 2010 {}
N -920 2010 -900 2010 {}
N -940 1930 -920 1930 {}
N -860 1930 -820 1930 {}
C {lab_wire.sym} -830 1930 0 0 {name=w89 lab=PREB}
T {minimum logic
inverter} -845 2055 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 1990 0 0 {name=RPD w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -820 1930 -800 1930 {}
N -800 1930 -800 1960 {}
C {sg13g2_pr/cap_cmim.sym} -740 2080 0 0 {name=CPD model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N -800 2020 -740 2020 {}
N -740 2020 -740 2050 {}
N -740 2110 -740 2200 {}
N -740 2020 -680 2020 {}
N -680 2020 -680 1930 {}
N -680 1930 -660 1930 {}
C {lab_wire.sym} -710 2020 0 0 {name=w90 lab=PRER}
T {Rd 20k, Cd 0.2p: PRE
acts 3 ns after the
strobe edge, once the
comparator has decided} -785 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1850 0 0 {name=MPDp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 2010 0 0 {name=MPDn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -580 1820 -580 1720 {}
N -580 1850 -575 1850 {}
N -575 1850 -575 1810 {}
N -575 1810 -580 1810 {}
N -580 2040 -580 2200 {}
N -580 2010 -575 2010 {}
N -575 2010 -575 2050 {}
N -575 2050 -580 2050 {}
N -580 1880 -580 1930 {}
N -580 1930 -580 1980 {}
N -620 1850 -640 1850 {}
N -640 1850 -640 1930 {}
N -640 1930 -640 2010 {}
N -640 2010 -620 2010 {}
N -660 1930 -640 1930 {}
N -580 1930 -540 1930 {}
C {lab_pin.sym} -540 1930 0 1 {name=l91 sig_type=std_logic lab=PRED}
N -540 1930 -480 1930 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 1850 0 0 {name=MPBp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 2010 0 0 {name=MPBn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -400 1820 -400 1720 {}
N -400 1850 -395 1850 {}
N -395 1850 -395 1810 {}
N -395 1810 -400 1810 {}
N -400 2040 -400 2200 {}
N -400 2010 -395 2010 {}
N -395 2010 -395 2050 {}
N -395 2050 -400 2050 {}
N -400 1880 -400 1930 {}
N -400 1930 -400 1980 {}
N -440 1850 -460 1850 {}
N -460 1850 -460 1930 {}
N -460 1930 -460 2010 {}
N -460 2010 -440 2010 {}
N -480 1930 -460 1930 {}
N -400 1930 -360 1930 {}
C {lab_pin.sym} -360 1930 0 1 {name=l92 sig_type=std_logic lab=PREDB}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1850 0 0 {name=MSAp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1850 0 0 {name=MSBp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1990 0 0 {name=MSAn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 2080 0 0 {name=MSBn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N -80 1820 -80 1720 {}
N 120 1820 120 1720 {}
N -80 1850 -75 1850 {}
N -75 1850 -75 1810 {}
N -75 1810 -80 1810 {}
N 120 1850 125 1850 {}
N 125 1850 125 1810 {}
N 125 1810 120 1810 {}
N -80 1880 -80 1920 {}
N 120 1880 120 1920 {}
N -80 1920 120 1920 {}
N 120 1920 320 1920 {}
N -80 1920 -80 1960 {}
N -80 2020 -80 2050 {}
N -80 2110 -80 2140 {}
N -80 2080 -65 2080 {}
N -80 1990 -65 1990 {}
N -65 1990 -65 2160 {}
N -65 2160 -65 2200 {}
N -120 1850 -140 1850 {}
N -140 1850 -140 1990 {}
N -140 1990 -120 1990 {}
N -180 1920 -140 1920 {}
C {lab_pin.sym} 80 1850 0 0 {name=l93 sig_type=std_logic lab=PREDB}
C {lab_pin.sym} -120 2080 0 0 {name=l94 sig_type=std_logic lab=PREDB}
C {lab_pin.sym} 180 1920 0 1 {name=l95 sig_type=std_logic lab=SERIESON}
T {NAND3, 1u nmos stack
and 1u pmos pull-ups:
MX closed after READY,
during PRE and while
FASTD is low} 10 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 2170 0 0 {name=MSCn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N -80 2170 -65 2170 {}
C {lab_pin.sym} -120 2170 0 0 {name=l96 sig_type=std_logic lab=FASTD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1850 0 0 {name=MSCp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 320 1820 320 1720 {}
N 320 1880 320 1920 {}
N 320 1850 325 1850 {}
N 325 1850 325 1810 {}
N 325 1810 320 1810 {}
C {lab_pin.sym} 280 1850 0 0 {name=l97 sig_type=std_logic lab=FASTD}
T {FAST release delay} 380 1660 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 1930 0 0 {name=l98 sig_type=std_logic lab=FASTB}
N 380 1930 420 1930 {}
N 420 1930 420 1960 {}
C {sg13g2_pr/rppd.sym} 420 1990 0 0 {name=RFD w=0.5u l=600u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 2020 480 2020 {}
N 480 2020 480 2050 {}
C {sg13g2_pr/cap_cmim.sym} 480 2080 0 0 {name=CFD model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
N 480 2110 480 2200 {}
N 480 2020 560 2020 {}
N 560 1820 560 2090 {}
C {lab_wire.sym} 520 2020 0 0 {name=w91 lab=FASTR}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1790 0 0 {name=MFEp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 560 1760 560 1720 {}
N 560 1790 565 1790 {}
N 565 1790 565 1750 {}
N 565 1750 560 1750 {}
C {lab_pin.sym} 520 1790 0 0 {name=l99 sig_type=std_logic lab=PREDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 2120 0 0 {name=MFEn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 560 2150 560 2200 {}
N 560 2120 565 2120 {}
N 565 2120 565 2160 {}
N 565 2160 560 2160 {}
C {lab_pin.sym} 520 2120 0 0 {name=l100 sig_type=std_logic lab=FAST}
T {Rf 600u, Cf 22u: FASTD stays
low 90 to 160 ns after FAST
falls (ff to ss), so the
capacitors charge to their
own summing nodes before
the first strobe; PRED ends
it early, FAST resets it} 960 1760 0 0 0.2 0.2 {}
N 560 1930 660 1930 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1850 0 0 {name=MFAp l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2010 0 0 {name=MFAn l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 720 1820 720 1720 {}
N 720 1850 725 1850 {}
N 725 1850 725 1810 {}
N 725 1810 720 1810 {}
N 720 2040 720 2200 {}
N 720 2010 725 2010 {}
N 725 2010 725 2050 {}
N 725 2050 720 2050 {}
N 720 1880 720 1980 {}
N 680 1850 660 1850 {}
N 660 1850 660 2010 {}
N 660 2010 680 2010 {}
N 720 1930 800 1930 {}
C {lab_wire.sym} 770 1930 0 0 {name=w92 lab=FASTRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1850 0 0 {name=MFCp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2010 0 0 {name=MFCn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 860 1820 860 1720 {}
N 860 1850 865 1850 {}
N 865 1850 865 1810 {}
N 865 1810 860 1810 {}
N 860 2040 860 2200 {}
N 860 2010 865 2010 {}
N 865 2010 865 2050 {}
N 865 2050 860 2050 {}
N 860 1880 860 1980 {}
N 820 1850 800 1850 {}
N 800 1850 800 2010 {}
N 800 2010 820 2010 {}
N 860 1930 920 1930 {}
C {lab_pin.sym} 920 1930 0 1 {name=l101 sig_type=std_logic lab=FASTD}
T {L 1u: little current
through the slow edge} 640 2060 0 0 0.2 0.2 {}
T {MFE 1u: sets and
clears FASTR only;
MFC 1u/0.5u: sharp
FASTD edge} 880 2080 0 0 0.2 0.2 {}
