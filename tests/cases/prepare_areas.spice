* prepare_areas.spice  Extracted areas and perimeters beside computed ones
.subckt areas d g s b
XM1 d g s b sg13_hv_nmos ad=0.51p pd=2.51u as=0.81p ps=4.81u w=2u l=0.45u pre_layout=0
XM2 d g s b sg13_hv_nmos w=0.6u l=0.45u ng=1
XM3 d g s b sg13_hv_nmos w=2u l=0.45u ng=2
.ends
