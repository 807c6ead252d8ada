* ----------------------------------------------------------------------
* quiet_disable.sp
* Plain deck of ebufn_2's disable delay at 0.037 ns
* ----------------------------------------------------------------------
* Written apart from decks/tristate.sp. Each instance drives Z against an
* ideal source at the other rail, and TE_B rises once with a 20 to 80 %
* time of 0.037 ns (0 to 1.2 V in 0.0616667 ns). A step of 0.05 ps keeps
* the error of the release, read between time points on a falling
* current, far below 0.5 ps. The test reads the currents and finds the
* release itself.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* ---- supplies and inputs
VDD   VDD  0 1.2
VSS   VSS  0 0
VTE   TE_B 0 PWL(0 0 0.1n 0 0.1616667n 1.2)
VA0   A0   0 0
VA1   A1   0 1.2

* ---- cells, each held at the rail opposite to its level
XLOW  Z0 A0 TE_B VDD VSS sg13g2_ebufn_2
XHIGH Z1 A1 TE_B VDD VSS sg13g2_ebufn_2
VLOW  Z0   0 1.2
VHIGH Z1   0 0

.option num_threads=1
.control
tran 0.05p 0.6n 0 0.05p
wrdata release.txt v(TE_B) i(VLOW) i(VHIGH)
.endc
.end
