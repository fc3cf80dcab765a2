* Valgap error amplifier

.subckt valgap_error_amp VDDA VSS TAIL O1 O2 VBG IBP HOLD PD

* Bias diode, 1 uA sunk by the bias block
xmpb IBP IBP VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ takes the 1 uA IBP sink, reference for xmpt and xmp3

* Tail source, 4 uA for the input pair in the core
xmpt TAIL IBP VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 4 uA tail, four times xmpb

* First-stage load, diode on O1
xmn1 O1 O1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ load diode, long L for gain and flicker
xmn2 O2 O1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ matches xmn1

* Second stage, 8 uA, four times the load so the pair is balanced at rest
xmn3 VBG O2 VSS VSS sg13_hv_nmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ 8 uA, four times the load for a balanced first stage
xmp3 VBG IBP VDDA VDDA sg13_hv_pmos w=16u l=4u ng=2 as=2.4p ad=4.8p ps=19.2u pd=26.4u $ 8 uA source for the second stage

* Miller compensation with nulling resistor
xrz O2 CZ VSS rppd w=1u l=60u b=0 $ about 16 kOhm, puts the zero near the output pole
xcc CZ VBG cap_cmim w=40u l=40u $ about 2.4 pF Miller capacitor

* Start-up pull on the first-stage output, raises VBG while HOLD is high
xmh O2 HOLD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ overpowers xmn2 to pull O2 low while HOLD is high

* Power-down, local inverter turns the PMOS sources off and VBG is pulled low
xpi PDL PD VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ local inverter, minimum useful size
xni PDL PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ local inverter, minimum useful size
xmpd IBP PDL VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pulls IBP to VDDA, so every PMOS source is off
xmnd VBG PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pulls VBG low in power-down

* Wire loads
xw1 VBG VSS cparasitic c=40f $ estimated route
xw2 O2 VSS cparasitic c=20f $ estimated route

.ends valgap_error_amp
