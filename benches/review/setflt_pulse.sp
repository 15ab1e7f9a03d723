* vaultflop review: set filter under a full-swing pulse
* ============================================================================
* setflt_pulse.sp  Full-swing pulse through a plain Schmitt inverter
* ============================================================================

.lib cornerMOShv.lib mos_ss
.temp 125

.param vdd = 3.0
.csparam half = {vdd/2}

* Schmitt inverter
.subckt schmitt out in vdd vss
XMP1 np  in  vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMP2 out in  np  vdd sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMN2 out in  nn  vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN1 nn  in  vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMPF np  out vss vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMNF nn  out vdd vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends

* Supply
VDD  vdd     0 {vdd}

* Threshold ramp
VR   in_r    0 PWL(0 0 1u {vdd} 1.1u {vdd} 2.1u 0)
XR   out_r   in_r    vdd 0 schmitt
CR   out_r   0 10f

* Pulses to 0 V from an idle high input
V1   in_1    0 PULSE({vdd} 0 1n 10p 10p 1n   1u)
X1   out_1   in_1    vdd 0 schmitt
C1   out_1   0 10f

V05  in_05   0 PULSE({vdd} 0 1n 10p 10p 0.5n 1u)
X05  out_05  in_05   vdd 0 schmitt
C05  out_05  0 10f

.control
set num_threads=1

* Switching thresholds
tran 1n 2.1u
meas tran vth_rise find v(in_r) when v(out_r)=$&half fall=1
meas tran vth_fall find v(in_r) when v(out_r)=$&half rise=1
let hysteresis_v = vth_rise - vth_fall
print vth_rise vth_fall hysteresis_v

* Pulse response
* The 10 ps edges couple through the gate-drain capacitance and kick the
* output up to about 0.5 V past either rail, so out_max can exceed vdd.
tran 1p 10n
meas tran out_max_1ns   max v(out_1)
meas tran out_max_0p5ns max v(out_05)
meas tran delay_1ns     trig v(in_1) val=$&half fall=1 targ v(out_1) val=$&half rise=1
let passed_1ns   = out_max_1ns   gt half
let passed_0p5ns = out_max_0p5ns gt half
print out_max_1ns passed_1ns out_max_0p5ns passed_0p5ns delay_1ns
.endc

.end
