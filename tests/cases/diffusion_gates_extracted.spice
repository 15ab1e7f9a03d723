* diffusion_gates_extracted.spice  Test case of the drain map: the devices of
* diffusion_gates.spice written as a layout extractor writes them, numbered,
* with areas and perimeters, some with drain and source swapped, a
* continuation line and wiring capacitors.
.subckt diffusion_gates A B CLK CLKB W Y Z VDD VSS
X0 VDD A Y VDD sg13_hv_pmos ad=0.255p pd=1.51u as=0.405p ps=2.81u w=1u l=0.45u pre_layout=0
X1 Y B VDD VDD sg13_hv_pmos ad=0.255p pd=1.51u as=0.255p ps=1.51u w=1u l=0.45u pre_layout=0
X2 ns A Y VSS sg13_hv_nmos ad=0.255p pd=1.51u as=0.405p ps=2.81u w=1u l=0.45u pre_layout=0
X3 VSS B ns VSS sg13_hv_nmos ad=0.405p pd=2.81u as=0.255p ps=1.51u w=1u l=0.45u pre_layout=0
X4 ps A VDD VDD
+ sg13_hv_pmos ad=0.51p pd=2.51u as=0.81p ps=4.81u w=2u l=0.45u pre_layout=0
X5 Z B ps VDD sg13_hv_pmos ad=0.51p pd=2.51u as=0.51p ps=2.51u w=2u l=0.45u pre_layout=0
X6 VSS A Z VSS sg13_hv_nmos ad=0.153p pd=1.11u as=0.243p ps=2.01u w=0.6u l=0.45u pre_layout=0
X7 Z B VSS VSS sg13_hv_nmos ad=0.153p pd=1.11u as=0.153p ps=1.11u w=0.6u l=0.45u pre_layout=0
X8 W CLK t VSS sg13_hv_nmos ad=0.153p pd=1.11u as=0.243p ps=2.01u w=0.6u l=0.45u pre_layout=0
X9 t CLKB W VDD sg13_hv_pmos ad=0.255p pd=1.51u as=0.405p ps=2.81u w=1u l=0.45u pre_layout=0
X10 W g VDD VDD sg13_hv_pmos ad=0.255p pd=1.51u as=0.405p ps=2.81u w=1u l=0.45u pre_layout=0
X11 VSS g W VSS sg13_hv_nmos ad=0.243p pd=2.01u as=0.153p ps=1.11u w=0.6u l=0.45u pre_layout=0
Cw0 g VSS 1.0e-15
Cw1 A Y 2.8e-16
Cw2 ns VDD 4.1e-17
Cw3 ps VSS 3.9e-17
.ends diffusion_gates
