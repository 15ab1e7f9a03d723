* vaultflop hand cell: inverter of ideal switches and resistors
* ============================================================================
* char_switch_inverter.spice  Switch inverter for the characteriser hand checks
* ============================================================================

.subckt vf_hand_1 Y A VDD VSS
.model swhand sw vt=0 vh=0 ron=1 roff=1e12

* leakage path and switch threshold
* The leakage resistor is split in halves so that its middle sits at VDD/2
* at every corner, and the switches compare A with it.
RLK1 VDD mid 500k
RLK2 mid VSS 500k

* output
SUP  up   VDD  mid  A    swhand
RUP  up   Y    20k
SDN  dn   VSS  A    mid  swhand
RDN  dn   Y    10k

* internal node
SIU  iu   VDD  mid  A    swhand
RIU  iu   int  1k
SID  id   VSS  A    mid  swhand
RID  id   int  1k
CINT int  VSS  100f

* input
CIN  A    VSS  10f
.ends
