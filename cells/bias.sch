v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p3 lab=PD}
C {ipin.sym} -300 120 0 0 {name=p4 lab=EN}
C {opin.sym} -300 160 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 200 0 0 {name=p6 lab=IREFI}
C {iopin.sym} -300 240 0 0 {name=p7 lab=IREFQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l101 lab=VN}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l104 lab=VN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.455p ad=0.455p ps=4.32u pd=4.32u}
C {lab_pin.sym} 320 -30 0 1 {name=l105 lab=VP}
C {lab_pin.sym} 320 30 0 1 {name=l106 lab=VS}
C {lab_pin.sym} 320 0 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l108 lab=VN}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RS w=1e-6 l=19.3462e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l109 lab=VS}
C {lab_pin.sym} 300 230 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -230 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l112 lab=VN}
C {lab_pin.sym} 20 -200 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l114 lab=VP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 -230 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 320 -170 0 1 {name=l116 lab=VP}
C {lab_pin.sym} 320 -200 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l118 lab=VP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64p ad=3.64p ps=21.82u pd=21.82u}
C {lab_pin.sym} 620 -230 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l120 lab=VBN}
C {lab_pin.sym} 620 -200 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l122 lab=VP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -30 0 1 {name=l123 lab=VBN}
C {lab_pin.sym} 620 30 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l126 lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M7 l=0.5u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.1904p ad=0.1904p ps=1.8u pd=1.8u}
C {lab_pin.sym} 920 -230 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 920 -170 0 1 {name=l128 lab=VR}
C {lab_pin.sym} 920 -200 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l130 lab=VP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -30 0 1 {name=l131 lab=VR}
C {lab_pin.sym} 920 30 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l134 lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -30 0 1 {name=l135 lab=IREFI}
C {lab_pin.sym} 1220 30 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l138 lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l139 lab=IREFQ}
C {lab_pin.sym} 1520 30 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l142 lab=VR}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=ML1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -630 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 20 -570 0 1 {name=l144 lab=ENB}
C {lab_pin.sym} 20 -600 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l146 lab=EN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=ML2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -430 0 1 {name=l147 lab=ENB}
C {lab_pin.sym} 20 -370 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} -20 -400 0 0 {name=l150 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -800 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -830 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 320 -770 0 1 {name=l152 lab=NA}
C {lab_pin.sym} 320 -800 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 280 -800 0 0 {name=l154 lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=ML4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -630 0 1 {name=l155 lab=NA}
C {lab_pin.sym} 320 -570 0 1 {name=l156 lab=ON}
C {lab_pin.sym} 320 -600 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 280 -600 0 0 {name=l158 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=ML5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -430 0 1 {name=l159 lab=ON}
C {lab_pin.sym} 320 -370 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 320 -400 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 280 -400 0 0 {name=l162 lab=PD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=ML6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 -430 0 1 {name=l163 lab=ON}
C {lab_pin.sym} 620 -370 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 620 -400 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 580 -400 0 0 {name=l166 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=ML7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -630 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 920 -570 0 1 {name=l168 lab=OFF}
C {lab_pin.sym} 920 -600 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 880 -600 0 0 {name=l170 lab=ON}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=ML8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 -430 0 1 {name=l171 lab=OFF}
C {lab_pin.sym} 920 -370 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 920 -400 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 880 -400 0 0 {name=l174 lab=ON}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -630 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 1220 -570 0 1 {name=l176 lab=VP}
C {lab_pin.sym} 1220 -600 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1180 -600 0 0 {name=l178 lab=ON}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -430 0 1 {name=l179 lab=VN}
C {lab_pin.sym} 1220 -370 0 1 {name=l180 lab=VSS}
C {lab_pin.sym} 1220 -400 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1180 -400 0 0 {name=l182 lab=OFF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 -430 0 1 {name=l183 lab=VBN}
C {lab_pin.sym} 1520 -370 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 1520 -400 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 1480 -400 0 0 {name=l186 lab=OFF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=MD4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 -430 0 1 {name=l187 lab=VR}
C {lab_pin.sym} 1820 -370 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 1820 -400 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1780 -400 0 0 {name=l190 lab=OFF}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -800 0 0 {name=MS1 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1520 -830 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1520 -770 0 1 {name=l192 lab=X}
C {lab_pin.sym} 1520 -800 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1480 -800 0 0 {name=l194 lab=OFF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -800 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -830 0 1 {name=l195 lab=X}
C {lab_pin.sym} 1820 -770 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 1820 -800 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1780 -800 0 0 {name=l198 lab=VN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -800 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 -830 0 1 {name=l199 lab=X}
C {lab_pin.sym} 2120 -770 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 2120 -800 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 2080 -800 0 0 {name=l202 lab=OFF}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 -430 0 1 {name=l203 lab=VP}
C {lab_pin.sym} 2120 -370 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 2120 -400 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 2080 -400 0 0 {name=l206 lab=X}
T {W 0.5u: 50 uA/um like the Gm device} 50 -10 0 0 0.2 0.2 {}
T {K 4: gm of M1 about 1/RS} 350 -10 0 0 0.2 0.2 {}
T {RS 5100 ohm: 23 uA at tt} 330 190 0 0 0.2 0.2 {}
T {L 0.5u: mirror accuracy} 50 -210 0 0 0.2 0.2 {}
T {W 4u: low Vsg at slow} 350 -210 0 0 0.2 0.2 {}
T {4x: 91 uA into the VBN diode at tt} 650 -210 0 0 0.2 0.2 {}
T {VBN diode, W 2u L 0.13u by interface} 650 -10 0 0 0.2 0.2 {}
T {0.14x: 4.3 uA at tt, the constant-gm share of IREF} 950 -210 0 0 0.2 0.2 {}
T {L 1u: output resistance of the sinks} 950 -10 0 0 0.2 0.2 {}
T {IREFI sink 10 uA} 1250 -10 0 0 0.2 0.2 {}
T {IREFQ sink 10 uA} 1550 -10 0 0 0.2 0.2 {}
T {EN inverter, minimum} 50 -610 0 0 0.2 0.2 {}
T {EN inverter, minimum} 50 -410 0 0 0.2 0.2 {}
T {NOR of PD and ENB} 350 -810 0 0 0.2 0.2 {}
T {NOR of PD and ENB} 350 -610 0 0 0.2 0.2 {}
T {NOR of PD and ENB} 350 -410 0 0 0.2 0.2 {}
T {NOR of PD and ENB} 650 -410 0 0 0.2 0.2 {}
T {OFF inverter, minimum} 950 -610 0 0 0.2 0.2 {}
T {OFF inverter, minimum} 950 -410 0 0 0.2 0.2 {}
T {off: mirror gates to VDD} 1250 -610 0 0 0.2 0.2 {}
T {off: core gate to VSS} 1250 -410 0 0 0.2 0.2 {}
T {off: VBN to VSS} 1550 -410 0 0 0.2 0.2 {}
T {off: DAC gate to VSS} 1850 -410 0 0 0.2 0.2 {}
T {L 8u: under 1 uA once started} 1550 -810 0 0 0.2 0.2 {}
T {pulls X low once VN is up} 1850 -810 0 0 0.2 0.2 {}
T {off: start-up idle} 2150 -810 0 0 0.2 0.2 {}
T {kick: pulls mirror gates low} 2150 -410 0 0 0.2 0.2 {}
T {bias} -300 -200 0 0 0.4 0.4 {}
T {DAC reference: Vgs of MA over R1 gives about 60% of IREF at tt, so that Rf times IREF holds within 0.87 to 1.11 of typical} 0 380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPZ l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 470 0 1 {name=l901 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l902 lab=VZ}
C {lab_pin.sym} 20 500 0 1 {name=l903 lab=VDD}
C {lab_pin.sym} -20 500 0 0 {name=l904 lab=VZ}
T {L 1u: mirror of the Vgs branch} 50 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPY l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 470 0 1 {name=l905 lab=VDD}
C {lab_pin.sym} 620 530 0 1 {name=l906 lab=VY}
C {lab_pin.sym} 620 500 0 1 {name=l907 lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l908 lab=VZ}
T {same as MPZ: feeds MA the branch current} 650 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPO l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 470 0 1 {name=l909 lab=VDD}
C {lab_pin.sym} 1220 530 0 1 {name=l910 lab=VR}
C {lab_pin.sym} 1220 500 0 1 {name=l911 lab=VDD}
C {lab_pin.sym} 1180 500 0 0 {name=l912 lab=VZ}
T {same as MPZ: adds the Vgs/R1 current 1:1 into M8} 1250 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MA l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 770 0 1 {name=l913 lab=VY}
C {lab_pin.sym} 20 830 0 1 {name=l914 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l915 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l916 lab=VX}
T {W/L 8/2: Vgs about 0.27 V at tt, falls with heat} 50 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MB l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 770 0 1 {name=l917 lab=VZ}
C {lab_pin.sym} 620 830 0 1 {name=l918 lab=VX}
C {lab_pin.sym} 620 800 0 1 {name=l919 lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l920 lab=VY}
T {follower: VY stays 0.3 V below VDD at slow} 650 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=R1 w=0.5u l=90u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 1 {name=l921 lab=VX}
C {lab_pin.sym} 1200 830 0 1 {name=l922 lab=VSS}
T {R1 46 kOhm: 6 uA at tt, rppd like Rf so that Rf/R1 holds over corners} 1230 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=CY model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 0 0 {name=l923 lab=VY}
C {lab_pin.sym} 1800 830 0 0 {name=l924 lab=VSS}
T {CY 0.6 pF: without it the loop through MPY oscillated with the start-up at fast} 1830 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MS5 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1070 0 1 {name=l925 lab=VDD}
C {lab_pin.sym} 20 1130 0 1 {name=l926 lab=SU}
C {lab_pin.sym} 20 1100 0 1 {name=l927 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l928 lab=OFF}
T {W/L 0.15/8 as MS1: weak start-up pull-up, on while enabled} 50 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 1070 0 1 {name=l929 lab=SU}
C {lab_pin.sym} 620 1130 0 1 {name=l930 lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l931 lab=VSS}
C {lab_pin.sym} 580 1100 0 0 {name=l932 lab=VY}
T {minimum: releases the start-up once VY rises} 650 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MS7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1070 0 1 {name=l933 lab=VZ}
C {lab_pin.sym} 1220 1130 0 1 {name=l934 lab=VSS}
C {lab_pin.sym} 1220 1100 0 1 {name=l935 lab=VSS}
C {lab_pin.sym} 1180 1100 0 0 {name=l936 lab=SU}
T {minimum: pulls VZ down while the branch is off} 1250 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MD5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 1070 0 1 {name=l937 lab=VDD}
C {lab_pin.sym} 1820 1130 0 1 {name=l938 lab=VZ}
C {lab_pin.sym} 1820 1100 0 1 {name=l939 lab=VDD}
C {lab_pin.sym} 1780 1100 0 0 {name=l940 lab=ON}
T {minimum: off, mirror gate to VDD} 1850 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MD6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 1070 0 1 {name=l941 lab=VY}
C {lab_pin.sym} 2420 1130 0 1 {name=l942 lab=VSS}
C {lab_pin.sym} 2420 1100 0 1 {name=l943 lab=VSS}
C {lab_pin.sym} 2380 1100 0 0 {name=l944 lab=OFF}
T {minimum: off, VY to VSS} 2450 1090 0 0 0.2 0.2 {}
