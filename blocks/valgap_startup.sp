* Valgap start-up

.subckt valgap_startup VDDA VSS PG HOLD VCASN IBN PD

* Bias diode, 1 uA sourced by the bias block
xmnb IBN IBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ takes the 1 uA IBN source

* Sense, a quarter of one core branch against a 0.5 uA sink
xmps SENSE PG VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ a quarter of the Q2 branch current
xmns SENSE IBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 0.5 uA sink, so release comes near 40% of the branch current

* Slow the sense node
* Without it, a release at low VDDA (near 2.1 V at slow_cold on the 1 ms ramp) let the
* core collapse within 1 us, and HOLD toggled every few microseconds until the solver stopped.
xcs SENSE VSS cap_cmim w=25u l=25u $ near 0.9 pF, 1 V/us from the 0.5 uA sink

* HOLD is high until the sensed copy wins
xpi HOLD SENSE VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ slow inverter, long L keeps its crowbar current low
xni HOLD SENSE VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ slow inverter, long L keeps its crowbar current low

* VCASN hold level, a cascode replica over a subthreshold diode
xmr VCASN VCASN HR VSS sg13_hv_nmos w=0.8u l=6u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u $ replica of the core cascode at a fifth of its width
xml HR HR HL VSS sg13_hv_nmos w=20u l=1u ng=2 as=3p ad=6p ps=21.2u pd=32.4u $ subthreshold diode, about 0.58 V at 1 uA
xmsw HL HOLD VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ connects the hold level while HOLD is high

* Power-down keeps HOLD asserted
xmpd SENSE PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds SENSE low, so HOLD stays high in power-down

* Wire loads
xw1 HOLD VSS cparasitic c=20f $ estimated route

.ends valgap_startup
