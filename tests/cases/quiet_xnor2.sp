* ----------------------------------------------------------------------
* quiet_xnor2.sp
* Plain deck of xnor2_1's B to Y fall
* ----------------------------------------------------------------------
* Written apart from decks/arc.sp. At slow_1p08V_125C, A is held high
* and B starts high at the DC operating point, then falls once with a
* 20 to 80 % time of 0.0186 ns (1.08 V to 0 in 0.031 ns). Y falls into
* 2.4 fF.

.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125

* ---- supplies and inputs
VDD   VDD  0 1.08
VSS   VSS  0 0
VA    A    0 1.08
VB    B    0 PWL(0 1.08 0.1n 1.08 0.131n 0)

* ---- cell and load
XDUT  Y A B VDD VSS sg13g2_xnor2_1
CLOAD Y    0 2.4f

.option num_threads=1
.tran 0.1p 1n 0 0.1p
.meas tran fall_delay trig v(B) val=0.54 fall=1 targ v(Y) val=0.54 fall=1
.meas tran held       find v(Y) at=0.1n
.meas tran settled    find v(Y) at=0.999n
.end
