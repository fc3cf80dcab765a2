* Valgap error amplifier

.subckt valgap_error_amp VDDA VSS TAIL O1 O2 VBG IBA HOLD PD PDB

* Bias diode, 1 uA sourced by the bias block
xmnb IBA IBA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ takes the 1 uA IBA source

* Tail sink, 1 uA for the input pair in the core
xmnt TAIL IBA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ matches xmnb

* First-stage loads, PMOS diodes
xmp1 O1 O1 VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 0.5 uA, long L for gain and flicker
xmp2 O2 O2 VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ matches xmp1

* Turn both sides down to VSS, so the second stage and its Miller capacitor are referred to VSS
* A PMOS second stage driven from the loads would tie VBG to VDDA through the Miller capacitor
* above the loop's crossover, which cost 20 dB of rejection at 100 kHz.
xmp3 X1 O1 VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ copies the O1 side
xmp4 X O2 VDDA VDDA sg13_hv_pmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ copies the O2 side
xmn1 X1 X1 VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ mirror diode, long L for noise
xmn2 X X1 VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ matches xmn1

* Second stage, NMOS from X against a PMOS source
xmn3 VBG X VSS VSS sg13_hv_nmos w=12u l=10u ng=2 as=1.8p ad=3.6p ps=15.6u pd=25.2u $ six times xmn1, 3 uA at balance
xmnp PB IBA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 1 uA into the source's diode
xmpb PB PB VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ source diode
xmps VBG PB VDDA VDDA sg13_hv_pmos w=16u l=4u ng=2 as=2.4p ad=4.8p ps=19.2u pd=26.4u $ 8 uA, the divider takes 6 uA and the VCASN replica gives 1 uA

* Miller compensation with nulling resistor
xrz X CZ VSS rppd w=1u l=300u b=0 $ about 77 kOhm, puts a left-half-plane zero near 300 kHz for gain margin
xcc CZ VBG cap_cmim w=68u l=68u $ about 6.9 pF, crossover near 150 kHz with the D1 stage's gain of 4

* Start-up pull on the second-stage gate, raises VBG while HOLD is high
xmh X HOLD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ overpowers xmp4 to pull X low while HOLD is high

* Power-down, PMOS gates to VDDA, NMOS gates and VBG to VSS
xmd1 O1 PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ turns xmp1 and xmp3 off
xmd2 O2 PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ turns xmp2 and xmp4 off
xmd3 PB PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ turns xmps off
xmd4 IBA PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ turns every sink off
xmd5 X1 PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds the mirror diode at VSS
xmd6 X PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ holds the second-stage gate at VSS
xmd7 VBG PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pulls VBG low in power-down

* Wire loads
xw1 VBG VSS cparasitic c=40f $ estimated route
xw2 X VSS cparasitic c=20f $ estimated route

.ends valgap_error_amp
