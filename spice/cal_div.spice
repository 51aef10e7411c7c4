* Calibration clock divider

.subckt cal_div VDD VSS CLK EN DIVSEL CALCLK

* gated LO phase and the stages' reset
xgate VDD VSS CLK EN CK0 RST div_gate

* ripple count up from reset, each stage clocked by the one before
x1 VDD VSS CK0 RST QB1 div2
x2 VDD VSS QB1 RST QB2 div2
x3 VDD VSS QB2 RST QB3 div2
x4 VDD VSS QB3 RST QB4 div2
x5 VDD VSS QB4 RST QB5 div2
x6 VDD VSS QB5 RST QB6 div2
x7 VDD VSS QB6 RST QB7 div2

* fLO/64 or fLO/128
xselect VDD VSS QB6 QB7 DIVSEL CALCLK div_select
.ends cal_div
