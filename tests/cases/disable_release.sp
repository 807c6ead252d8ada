* ----------------------------------------------------------------------
* disable_release.sp
* Plain second deck of ebufn_2's disable delay
* ----------------------------------------------------------------------
* Written apart from decks/tristate.sp. Each instance drives Z against an
* ideal source at the other rail, and TE_B rises once with a 20 to 80 %
* time of 0.6408 ns (0 to 1.2 V in 1.068 ns). The test reads the currents
* and finds the release itself.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* ---- supplies and inputs
VDD   VDD  0 1.2
VSS   VSS  0 0
VTE   TE_B 0 PWL(0 0 0.5n 0 1.568n 1.2)
VA0   A0   0 0
VA1   A1   0 1.2

* ---- cells, each held at the rail opposite to its level
XLOW  Z0 A0 TE_B VDD VSS sg13g2_ebufn_2
XHIGH Z1 A1 TE_B VDD VSS sg13g2_ebufn_2
VLOW  Z0   0 1.2
VHIGH Z1   0 0

.option num_threads=1
.control
tran 0.1p 3n 0 0.1p
wrdata release.txt v(TE_B) i(VLOW) i(VHIGH)
.endc
.end
