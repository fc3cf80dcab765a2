* Valgap start-up

.subckt valgap_startup VDDA VSS PG HOLD IBN PD

* Bias diode, 1 uA sourced by the bias block
xmnb IBN IBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ takes the 1 uA IBN source

* Sense, a copy of the Q2 branch against a 0.5 uA sink
xmps SENSE PG VDDA VDDA sg13_hv_pmos w=3.6u l=14u ng=1 as=1.08p ad=1.08p ps=7.8u pd=7.8u $ 0.15 of the mirror, 1.2 uA at 8 uA a branch
xmns SENSE IBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 0.5 uA sink, so release comes near 40% of the branch current

* Slow the sense node
* Without it, a release at low VDDA (near 2.1 V at slow_cold on the 1 ms ramp) let the
* core collapse within 1 us, and HOLD toggled every few microseconds until the solver stopped.
xcs SENSE VSS cap_cmim w=25u l=25u $ near 0.9 pF, 1 V/us from the 0.5 uA sink

* HOLD is high until the sensed copy wins
xpi HOLD SENSE VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ slow inverter, long L keeps its crowbar current low
xni HOLD SENSE VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ slow inverter, long L keeps its crowbar current low

* Power-down keeps HOLD asserted
xmpd SENSE PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds SENSE low, so HOLD stays high in power-down

* Wire loads
xw1 HOLD VSS cparasitic c=20f $ estimated route

.ends valgap_startup
