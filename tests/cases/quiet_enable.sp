* ----------------------------------------------------------------------
* quiet_enable.sp
* Plain deck of ebufn_2's enable delay from rest
* ----------------------------------------------------------------------
* Written apart from decks/tristate.sp. The cell starts disabled at the
* DC operating point with Z held low by an ideal switch, which opens as
* TE_B starts to fall. TE_B falls once along the library's input edge
* (Driver edge study, section 3) with a 20 to 80 % time of 0.7964 ns: the
* shape's 20 to 80 % time is one unit, so each point lies at 0.2 ns plus
* its time times 0.7964 ns. Z rises into 1 fF.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25

* ---- supplies and inputs
VDD   VDD  0 1.2
VSS   VSS  0 0
VA    A    0 1.2
VTE   TE_B 0 PWL(0 1.2 0.2n 1.2 0.2113885n 1.188 0.2222196n 1.176 0.2543145n 1.14 0.3081511n 1.08
+ 0.417895n 0.96 0.5305856n 0.84 0.6472582n 0.72 0.7691871n 0.6 0.8991596n 0.48 1.04275n 0.36
+ 1.214295n 0.24 1.462851n 0.12 1.687277n 0.06 1.970875n 0.024 2.181602n 0.012 2.875028n 0)

* ---- cell and external load
XDUT  Z A TE_B VDD VSS sg13g2_ebufn_2
CLOAD Z    0 1f

* ---- hold of Z at 0 V, open 0.5 ps before the edge
VHOLD hold 0 0
VOPEN open 0 PWL(0 1 0.199n 1 0.1995n 0)
SHOLD Z hold open 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

.option num_threads=1
.tran 0.2p 3.5n 0 0.2p
.meas tran enable_rise trig v(TE_B) val=0.6 fall=1 targ v(Z) val=0.6 rise=1
.meas tran held        find v(Z) at=0.199n
.meas tran settled     find v(Z) at=3.499n
.end
