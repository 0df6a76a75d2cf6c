* tine_osc top level

.subckt tine_osc XG XD CLK AMP_HI IBIAS VREF PD_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
xbias IBIAS IRB IAGC ICLK IDET VDD VSS bias
xcore XG XD IRB VDD VSS pierce_core
xagc XG XD VNG VA VD2 IAGC VDD VSS agc
xdac VA VD2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS trim_dac
xclk XG CLK ICLK VDD VSS clk_sq
xdet XG VREF PD_EN AMP_HI IDET VDD VSS amp_det
.ends tine_osc
