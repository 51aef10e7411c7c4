Vitra 4-path core alone, S11 at fLO 960 MHz with pad, ESD and the baseband buffers
.param flo=960e6 offset=4e6 emf=2m
.param width={0.22/flo-40p}

* supply and the filter stage's reference
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}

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

* control pins as the calibration logic leaves them after READY, each through its 1k output
vhigh high 0 {vdd}
ron high on 1k
rfast 0 fast 1k
rmute 0 mute 1k

* start the B nodes at 0 V, where the running LO holds them
* All four LO gates are low at the operating point, so only leakage sets the B nodes there.
.ic v(b1)=0 v(b2)=0 v(b3)=0 v(b4)=0

* the core
xcore vdd 0 vp lo1 lo2 lo3 lo4 b1 b2 b3 b4 vbn on fast rx_core

* the buffer's schematic netlist
* Include it here rather than list the buffer as a cell of the core's configuration, which fails
* this row while a listed cell has no layout.
.include $ROOT/build/xschem/bb_buffer.spice

* one baseband buffer with PRE low as after READY, each output loaded by the next filter stage's 20k to VDD/2 and 0.5 pF
.subckt buffer_load vdd vss inp inn vbn mute fast en vref
xbuffer vdd vss inp inn outp outn sump sumn vbn mute fast en vss bb_buffer
rloadp outp vref 20k
rloadn outn vref 20k
cloadp outp vss 0.5p
cloadn outn vss 0.5p
.ends buffer_load

* buffers I from B1 and B3, Q from B2 and B4
xloadi vdd 0 b1 b3 vbn mute fast on vref buffer_load
xloadq vdd 0 b2 b4 vbn mute fast on vref buffer_load

.control
set num_threads=1
save vs vp
tran 20p 310n
wrdata core.txt v(vs) v(vp)
.endc
.end
