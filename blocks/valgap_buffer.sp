* Valgap output buffer

.subckt valgap_buffer VDDA VSS IN OUT FB IBBUF PD

* Bias diode
xmpb IBBUF IBBUF VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 1 uA sunk by the bias block

* Tail source
xmpt TAIL IBBUF VDDA VDDA sg13_hv_pmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 6 uA, pair gm sets the white-noise floor

* Input pair, FB is the inverting gate
xm1 MIR FB TAIL TAIL sg13_hv_pmos w=160u l=4u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ l=4u keeps the pair fT above the loop crossover
xm2 O1 IN TAIL TAIL sg13_hv_pmos w=160u l=4u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ matches xm1

* First-stage load
xm3 MIR MIR VSS VSS sg13_hv_nmos w=8u l=20u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ low gm for noise, low gds for offset
xm4 O1 MIR VSS VSS sg13_hv_nmos w=8u l=20u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ matches xm3

* Second stage
xm6 OUT O1 VSS VSS sg13_hv_nmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u $ l=1u lifts O1 toward MIR for low systematic offset
xmp6 OUT IBBUF VDDA VDDA sg13_hv_pmos w=38u l=4u ng=2 as=12.92p ad=7.22p ps=77.36u pd=38.76u $ 19 uA, sets the rising slew on 20 pF

* Miller compensation with nulling resistor
xrz O1 CZ VSS rppd w=1u l=120u b=0 $ about 31 kOhm
xcc CZ OUT cap_cmim w=55u l=55u $ about 4.5 pF, crossover near 2 MHz

* Power-down, local inverter turns the PMOS sources off, TAIL, O1 and OUT are pulled low
xpi PDL PD VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum inverter
xni PDL PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum inverter
xmpd IBBUF PDL VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ only holds the diode gate
xmtd TAIL PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ TAIL at VSS keeps both pair devices off
xmod O1 PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ O1 would float once the pair is off
xmnd OUT PD VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ empties the 20 pF load in well under 1 us

* Wire loads
xw1 O1 VSS cparasitic c=20f $ route from the pair to xm6
xw2 IBBUF VSS cparasitic c=20f $ gate line to the PMOS sources
xw3 FB VSS cparasitic c=20f $ route from VREF back to the xm1 gate

.ends valgap_buffer
