.subckt vco VCTRL EN CPEN BAND0 BAND1 BAND2 IB RING VDD VSS
* the regulator senses VREG and grounds its references at the ring, two nets joined only at this level
xreg VCTRL EN enb CPEN IB VREG VREG VDD VSS VSS vco_reg
xcore VREG EN enb BAND0 BAND1 BAND2 RING VDD VSS vco_core
.ends vco
