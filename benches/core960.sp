Vitra 4-path core alone, S11 at fLO 960 MHz with pad and ESD
.param flo=960e6 offset=4e6 emf=2m
.param width={0.22/flo-40p}

* supply and the buffer's summing-node level
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* one tone from 50 ohm, pad capacitance and the ESD pair
vtone vs 0 sin(0 {emf} {flo+offset})
rsource vs vp 50
cpad vp 0 150f
xesdp vdd vp 0 diodevdd_2kv
xesdn vdd vp 0 diodevss_2kv

* four non-overlapping LO pulses, 22% wide at half swing, through the driver's 100 ohm with 40 ps edges
vlo1 lo1_src 0 pulse(0 {vdd} 0 40p 40p {width} {1/flo})
vlo2 lo2_src 0 pulse(0 {vdd} {0.25/flo} 40p 40p {width} {1/flo})
vlo3 lo3_src 0 pulse(0 {vdd} {0.5/flo} 40p 40p {width} {1/flo})
vlo4 lo4_src 0 pulse(0 {vdd} {0.75/flo} 40p 40p {width} {1/flo})
rlo1 lo1_src lo1 100
rlo2 lo2_src lo2 100
rlo3 lo3_src lo3 100
rlo4 lo4_src lo4 100

* NMOS gate bias as the bias cell's output device sets it, 100 uA into its 2 um diode
ibias vdd vbn 100u
xdiode vbn vbn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enabled, clamp released
ven en 0 {vdd}
vfast fast 0 0

* the core
xcore vdd 0 vp lo1 lo2 lo3 lo4 b1 b2 b3 b4 vbn en fast rx_core

* buffer inputs: coupling capacitor into the input resistor to the summing node
ccoup1 b1 x1 32p
ccoup2 b2 x2 32p
ccoup3 b3 x3 32p
ccoup4 b4 x4 32p
rin1 x1 mid 3k
rin2 x2 mid 3k
rin3 x3 mid 3k
rin4 x4 mid 3k

* mute switches open, as after READY
vmuteb muteb 0 {vdd}
xmutein x1 0 x3 0 sg13_lv_nmos w=40u l=0.13u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmuteip x1 muteb x3 vdd sg13_lv_pmos w=40u l=0.13u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmuteqn x2 0 x4 0 sg13_lv_nmos w=40u l=0.13u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmuteqp x2 muteb x4 vdd sg13_lv_pmos w=40u l=0.13u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

.control
set num_threads=1
save vs vp
tran 20p 310n
wrdata core.txt v(vs) v(vp)
.endc
.end
