* prepare_two_devices.spice  Two devices of one geometry and two of others
.subckt two_devices a b c VDD VSS
XMN1 a b VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN2 b a VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN3 c a VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1 pre_layout=0
XMP1 a b VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
.ends
