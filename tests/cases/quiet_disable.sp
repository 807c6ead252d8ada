* ----------------------------------------------------------------------
* quiet_disable.sp
* Plain deck of ebufn_2's disable delay at 0.037 ns
* ----------------------------------------------------------------------
* Written apart from decks/tristate.sp. Each instance drives Z against an
* ideal source at the other rail, and TE_B rises once along the
* library's input edge (Driver edge study, section 3) with a 20 to 80 %
* time of 0.037 ns: the shape's 20 to 80 % time is one unit, so each
* point lies at 0.1 ns plus its time times 0.037 ns. A step of 0.05 ps keeps
* the error of the release, read between time points on a falling
* current, far below 0.5 ps. The test reads the currents and finds the
* release itself.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* ---- supplies and inputs
VDD   VDD  0 1.2
VSS   VSS  0 0
VTE   TE_B 0 PWL(0 0 0.1n 0 0.1005291n 0.012 0.1010323n 0.024 0.1025234n 0.06 0.1050246n 0.12
+ 0.1101232n 0.24 0.1153587n 0.36 0.1207792n 0.48 0.1264439n 0.6 0.1324823n 0.72 0.1391534n 0.84
+ 0.1471232n 0.96 0.1586709n 1.08 0.1690975n 1.14 0.1822732n 1.176 0.1920634n 1.188 0.2242793n 1.2)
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
