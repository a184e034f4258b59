.subckt vco VCTRL EN BAND0 BAND1 BAND2 IB RING VDD VSS
xreg VCTRL EN enb IB VREG VDD VSS vco_reg
xcore VREG EN enb BAND0 BAND1 BAND2 RING VDD VSS vco_core
.ends vco
