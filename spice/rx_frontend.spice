* Vitra receive front-end

.subckt rx_frontend VDD VSS RFIN CK2P CK2N ON PD FAST MUTE LOEN
+ BBIP BBIN BBQP BBQN SUMIP SUMIN SUMQP SUMQN IREFI IREFQ LOI PRE

* bias and 4-path core
xbias VDD VSS PD ON VBN IREFI IREFQ bias
xcore VDD VSS RFIN LO1 LO2 LO3 LO4 B1 B2 B3 B4 VBN ON FAST rx_core

* quadrature LO, one pulse a path
xdiv VDD VSS CK2P CK2N ON LOI LOIB LOQ LOQB lo_div2
xpulse1 VDD VSS LOI LOQB LOEN LO1 lo_pulse
xpulse2 VDD VSS LOQ LOI LOEN LO2 lo_pulse
xpulse3 VDD VSS LOIB LOQ LOEN LO3 lo_pulse
xpulse4 VDD VSS LOQB LOIB LOEN LO4 lo_pulse

* baseband buffers, I from B1 and B3, Q from B2 and B4
* PRE holds each coupling capacitor at its own summing node in the strobe half periods
xbufi VDD VSS B1 B3 BBIP BBIN SUMIP SUMIN VBN MUTE FAST ON PRE bb_buffer
xbufq VDD VSS B2 B4 BBQP BBQN SUMQP SUMQN VBN MUTE FAST ON PRE bb_buffer
.ends rx_frontend
