* ----------------------------------------------------------------------
* release_switch.spice
* Three-state buffer of an ideal switch with a known release
* ----------------------------------------------------------------------
* Z is driven at A's level through 10 kohm while TE_B, delayed by an
* ideal line of DELAY, is below mid-rail, so the release comes DELAY
* after TE_B's 50 % crossing. The test writes DELAY in.

.subckt sg13g2_ebufn_2 Z A TE_B VDD VSS
EDRIVE drive VSS A VSS 1
TLATE  TE_B VSS late VSS Z0=50 TD=DELAY
RLATE  late VSS 50
EON    on VSS VDD late 1
SDRIVE drive Z on VSS drive_switch
.model drive_switch sw vt=0.6 vh=0.001 ron=10k roff=1e15
.ends
