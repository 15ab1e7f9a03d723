* engine_two_fingers.spice  inverter of two-finger devices for the engine's validation set
.subckt vf_two_fingers Y A VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=2 m=1
XMP Y A VDD VDD sg13_hv_pmos w=5u l=0.45u ng=2 m=1
.ends
