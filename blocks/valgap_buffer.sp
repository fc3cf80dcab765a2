* Valgap output buffer

.subckt valgap_buffer VDDA VSS IN OUT IBBUF PD

* Bias diode
xmpb IBBUF IBBUF VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 1 uA sunk by the bias block

* Tail source
xmpt TAIL IBBUF VDDA VDDA sg13_hv_pmos w=6u l=4u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u $ 3 uA tail, three times the diode

* Input pair, OUT fed back to the diode side
xm1 MIR OUT TAIL TAIL sg13_hv_pmos w=160u l=10u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ large area and long L for flicker
xm2 O1 IN TAIL TAIL sg13_hv_pmos w=160u l=10u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u $ matches xm1

* First-stage load
xm3 MIR MIR VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ long L keeps its noise gm low
xm4 O1 MIR VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ matches xm3

* Second stage
xm6 OUT O1 VSS VSS sg13_hv_nmos w=80u l=0.5u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u $ wide and short for gm against the 20 pF load
xmp6 OUT IBBUF VDDA VDDA sg13_hv_pmos w=52u l=4u ng=2 as=17.68p ad=9.88p ps=105.36u pd=52.76u $ 25 uA, sets the rising slew on 20 pF

* Miller compensation with nulling resistor
xrz O1 CZ VSS rppd w=1u l=120u b=0 $ about 32 kOhm, zero near the output pole
xcc CZ OUT cap_cmim w=38u l=38u $ about 2.2 pF, small enough for 1 V/us

* Power-down, local inverter turns the PMOS sources off and OUT is pulled low
xpi PDL PD VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum inverter
xni PDL PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ minimum inverter
xmpd IBBUF PDL VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ only holds the diode gate
xmnd OUT PD VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ empties the 20 pF load in well under 1 us

* Wire loads
xw1 O1 VSS cparasitic c=20f $ route from the pair to xm6
xw2 IBBUF VSS cparasitic c=20f $ gate line to the PMOS sources

.ends valgap_buffer
