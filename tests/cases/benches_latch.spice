* benches_latch.spice  Plain latches behind the ports of vf_dicedfs_1, for tests
* Each latch is one cross-coupled pair (X1, X2) with X3 and X4 as inverted
* copies outside the loop, so a strike on X1 flips it and one on X3 does not.
.subckt vf_dicedfs_1 Q D CLK SET_B VDD VSS
XMN_MX1 mx1 mx2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP_MX1 mx1 mx2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN_MX2 mx2 mx1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP_MX2 mx2 mx1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN_MX3 mx3 mx2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP_MX3 mx3 mx2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN_MX4 mx4 mx1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP_MX4 mx4 mx1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN_SX1 sx1 sx2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP_SX1 sx1 sx2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN_SX2 sx2 sx1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP_SX2 sx2 sx1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN_SX3 sx3 sx2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP_SX3 sx3 sx2 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN_SX4 sx4 sx1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP_SX4 sx4 sx1 VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN_Q Q sx2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP_Q Q sx2 VDD VDD sg13_hv_pmos w=2.5u l=0.45u ng=1 m=1
.ends
