* diffusion_gates.spice  Test case of the drain map: a NAND2, a NOR2, an inverter and a pass gate
* ns is the stack node between two NMOS and ps the one between two PMOS; t is
* reached through the drain of an NMOS and the source of a PMOS; g reaches
* gates and a capacitor only.
.subckt diffusion_gates Y Z W A B CLK CLKB VDD VSS
XMP_Y1 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMP_Y2 Y B VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN_Y1 Y A ns VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN_Y2 ns B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP_Z1 ps A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP_Z2 Z B ps VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMN_Z1 Z A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN_Z2 Z B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMN_T t CLK W VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMP_T W CLKB t VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMP_W W g VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMN_W W g VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
C_G g VSS 1f
.ends
