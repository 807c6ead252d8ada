* ----------------------------------------------------------------------
* switch_inverter.spice
* Inverter of two ideal switches, known R and C
* ----------------------------------------------------------------------
* Switch threshold is half the 1.2 V supply of the tests' corner. The
* control terminals draw no current, so A carries only CIN.

.subckt switch_inverter Y A VDD VSS
SUP   Y VDD VDD A  switch_up
SDOWN Y VSS A   VSS switch_down
CIN   A VSS 5f

.model switch_up   sw (vt=0.6 vh=0 ron=20k roff=1e15)
.model switch_down sw (vt=0.6 vh=0 ron=10k roff=1e15)
.ends switch_inverter
