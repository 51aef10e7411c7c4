* Vitra receiver with calibration analog

.subckt vitra_rx VDD VSS RFIN CK2P CK2N ON PD DIVSEL BBIP BBIN BBQP BBQN
+ DACI0 DACI1 DACI2 DACI3 DACI4 DACI5 DACQ0 DACQ1 DACQ2 DACQ3 DACQ4 DACQ5
+ MUTE FAST LOEN CMPEN DIVEN CALCLK CMPI CMPQ

xfront VDD VSS RFIN CK2P CK2N ON PD FAST MUTE LOEN BBIP BBIN BBQP BBQN
+ SUMIP SUMIN SUMQP SUMQN IREFI IREFQ LOI CMPEN rx_frontend

* calibration clock from the I phase
xcaldiv VDD VSS LOI DIVEN DIVSEL CALCLK cal_div

* offset DACs into the buffer summing nodes
xdaci VDD VSS DACI0 DACI1 DACI2 DACI3 DACI4 DACI5 IREFI SUMIP SUMIN ON MUTE offset_dac
xdacq VDD VSS DACQ0 DACQ1 DACQ2 DACQ3 DACQ4 DACQ5 IREFQ SUMQP SUMQN ON MUTE offset_dac

* comparators on the buffer outputs
xcmpi VDD VSS BBIP BBIN CMPEN CMPI strongarm
xcmpq VDD VSS BBQP BBQN CMPEN CMPQ strongarm
.ends vitra_rx
