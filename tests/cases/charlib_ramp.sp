* ----------------------------------------------------------------------
* charlib_ramp.sp
* Plain deck of inv_1 under CharLib's rail-to-rail ramp
* ----------------------------------------------------------------------
* Written apart from CharLib and from decks/arc.sp. A rises and falls
* from rail to rail in 0.549 ns, CharLib's index value whose 20 to 80 %
* time is 0.3294 ns, into 0.0234 pF at 1.2 V and 25 C.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* ---- supplies, input and load
VDD  VDD 0 1.2
VSS  VSS 0 0
VA   A   0 PWL(0 0 1n 0 1.549n 1.2 4n 1.2 4.549n 0)
CY   Y   0 0.0234p
XDUT Y A VDD VSS sg13g2_inv_1

.option num_threads=1
.control
tran 0.5p 8n 0 0.5p
meas tran cell_fall trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
meas tran cell_rise trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
.endc
.end
