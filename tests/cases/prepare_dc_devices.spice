* prepare_dc_devices.spice  One transistor in each subcircuit, for DC currents
.subckt dc_nmos d g s b
XM1 d g s b sg13_hv_nmos w=2u l=0.45u ng=2
.ends
.subckt dc_pmos d g s b
XM1 d g s b sg13_hv_pmos w=2u l=0.45u ng=2
.ends
.subckt dc_nmos_post d g s b
XM1 d g s b sg13_hv_nmos w=2u l=0.45u ng=2 pre_layout=0
.ends
.subckt dc_pmos_post d g s b
XM1 d g s b sg13_hv_pmos w=2u l=0.45u ng=2 pre_layout=0
.ends
