* vaultflop test case: plain cross-coupled latch of thick-oxide devices
* ============================================================================
* recovery_latch.spice  Two-inverter latch for the recovery hand check
* ============================================================================
.subckt vf_latch_1 Q VDD VSS
XMN_X1 x1 x2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP_X1 x1 x2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN_X2 x2 x1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP_X2 x2 x1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN_Q Q x2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP_Q Q x2 VDD VDD sg13_hv_pmos w=2.5u l=0.45u ng=1 m=1
.ends
