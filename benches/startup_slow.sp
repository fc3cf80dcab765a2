* Valgap start-up testbench, 1 ms supply ramps

.include ../blocks/valgap.sp
.include harness.sp

* Macro
xdut vdda vddd 0 en trim0 trim1 trim2 trim3 trim4 ibias vref iptat valgap

* Supplies rise together from the zero state, VDDA falls alone
vdda vdda 0 pwl(0 0 1u 0 1001u {vdd} 1241u {vdd} 2241u 0)
vddd vddd 0 pwl(0 0 1u 0 1001u {vddd})

* EN follows VDDD, falls for 60 us and rises again
ven en_drive 0 pwl(0 0 1u 0 1001u {vddd} 1091u {vddd} 1091.001u 0 1151u 0 1151.001u {vddd})
vlift lift 0 0

* Solver tolerances
* trtol 1 (default 7) tightens the truncation-error control. With the defaults ngspice stopped
* at fast_hot with a time step too small 2 us after PD released at VDDA near 1.32 V, where the
* mirror has no headroom and D1 falls through C1. abstol 1e-11 and vntol 1e-5 are ten times
* looser than ngspice's defaults, and were set in the same change.
* reltol 1e-5 (signoff's header sets 1e-4) tightens the Newton and truncation-error tolerances.
* On the extracted core, whose npn13G2 units keep the kit's self-heating, the core starts at VDDA
* near 1.7 V and VDDD near 0.63 V, and there a Newton iterate drove a unit's temperature node
* to NaN and the run stopped with a time step too small: in 2 of 65 runs to 600 us at typical
* (VDDA 3.0 to 3.6 V, 0 to 70 C), and in 16 of the 65 with trtol 7. With reltol 1e-5 none of
* the 65 stopped, and 1 of the 65 with trtol 7.
.options abstol=1e-11 vntol=1e-5 trtol=1 reltol=1e-5

* Solve with KLU
* On the extracted core it runs several times faster than the default solver, with the same
* figures. The deck starts from every supply at 0 V, where its operating point converges with KLU.
.options klu

.control
set num_threads=1
save vref xdut.vbg xdut.c1 xdut.c2 xdut.e xdut.eq1
tran 200n 2261u

* Settling 50 us after the ramp, against the value just before EN falls
meas tran vref_settled find v(vref) at=1051u
meas tran vref_ramp_v avg v(vref) from=1086u to=1091u
let settle_pct = 100*abs(vref_settled - vref_ramp_v)/vref_ramp_v
print settle_pct

* Off while EN is low, and back after the restart
meas tran vref_off_high max v(vref) from=1141u to=1151u
meas tran vref_off_low min v(vref) from=1141u to=1151u
let vref_off_v = max(abs(vref_off_high), abs(vref_off_low))
print vref_off_v
meas tran vref_restart_v avg v(vref) from=1236u to=1241u

* Record the peaks of VBG and VREF on the ramp up, until EN falls, and on the ramp down
meas tran vbg_peak_up_v max v(xdut.vbg) from=0 to=1091u
meas tran vref_peak_up_v max v(vref) from=0 to=1091u
meas tran vbg_peak_down_v max v(xdut.vbg) from=1241u
meas tran vref_peak_down_v max v(vref) from=1241u
print vbg_peak_up_v vref_peak_up_v vbg_peak_down_v vref_peak_down_v

* Largest collector-emitter voltage of either transistor group
let vce_q1 = v(xdut.c1) - v(xdut.eq1)
let vce_q2 = v(xdut.c2) - v(xdut.e)
meas tran vce_q1_max max vce_q1
meas tran vce_q2_max max vce_q2
let vce_max_v = max(vce_q1_max, vce_q2_max)
print vce_max_v

* Lowest collector voltage, so no collector is pulled below VSS in power-down or at a supply edge
meas tran c1_min min v(xdut.c1)
meas tran c2_min min v(xdut.c2)
let collector_min_v = min(c1_min, c2_min)
print collector_min_v
.endc

.end
