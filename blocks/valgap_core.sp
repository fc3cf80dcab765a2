* Valgap bandgap core

* eight npn13G2 units in parallel, the array's building group
.subckt valgap_npn8 C B E VSS
* Self-heating is off on every unit. At under 0.5 uW a unit it warms the junction
* by under 10 mK, and with it on ngspice stalls at zero collector current.
xq1 C B E VSS npn13G2 selft=0 $ unit device, one Is draw of the mismatch model each
xq2 C B E VSS npn13G2 selft=0 $ unit device, one Is draw of the mismatch model each
xq3 C B E VSS npn13G2 selft=0 $ unit device, one Is draw of the mismatch model each
xq4 C B E VSS npn13G2 selft=0 $ unit device, one Is draw of the mismatch model each
xq5 C B E VSS npn13G2 selft=0 $ unit device, one Is draw of the mismatch model each
xq6 C B E VSS npn13G2 selft=0 $ unit device, one Is draw of the mismatch model each
xq7 C B E VSS npn13G2 selft=0 $ unit device, one Is draw of the mismatch model each
xq8 C B E VSS npn13G2 selft=0 $ unit device, one Is draw of the mismatch model each
.ends valgap_npn8

* R2 trim segment with its shorting switch
.subckt valgap_trim_segment A B SW VSS width=1u
xr A B VSS rppd w={width} l=3.3u b=0 $ l=3.3u, width sets each binary weight
* W=360u keeps five closed switches under 0.2% of R2 at slow_cold and 3.0 V
xsw A SW B VSS sg13_hv_nmos w=360u l=0.45u ng=36 as=108p ad=108p ps=741.6u pd=741.6u $ Ron under 0.2% of R2 with all five closed at slow_cold
.ends valgap_trim_segment

.subckt valgap_core VDDA VSS VB VBG VCASN PG C1 C2 TAIL O1 O2 SW0 SW1 SW2 SW3 SW4

* Q2, 16 units
xq2a C2 VB E VSS valgap_npn8 $ Q2, units 1 to 8
xq2b C2 VB E VSS valgap_npn8 $ Q2, units 9 to 16

* Q1, 128 units
xq1a C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1b C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1c C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1d C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1e C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1f C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1g C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1h C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1i C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1j C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1k C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1l C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1m C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1n C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1o C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units
xq1p C1 VB EQ1 VSS valgap_npn8 $ Q1, eight of 128 units

* R2, four 2.64k units and binary trim segments of about 57 ohm times 2^n
xr2a EQ1 R2A VSS rppd w=1u l=10u b=0 $ R2 unit, 2.64 kOhm, same unit as R1
xr2b R2A R2B VSS rppd w=1u l=10u b=0 $ R2 unit, 2.64 kOhm, same unit as R1
xr2c R2B R2C VSS rppd w=1u l=10u b=0 $ R2 unit, 2.64 kOhm, same unit as R1
xr2d R2C T0 VSS rppd w=1u l=10u b=0 $ R2 unit, 2.64 kOhm, same unit as R1
xt0 T0 T1 SW0 VSS valgap_trim_segment width=16u $ about 57 ohm, code bit 0
xt1 T1 T2 SW1 VSS valgap_trim_segment width=8u $ about 114 ohm, code bit 1
xt2 T2 T3 SW2 VSS valgap_trim_segment width=4u $ about 228 ohm, code bit 2
xt3 T3 T4 SW3 VSS valgap_trim_segment width=2u $ about 456 ohm, code bit 3
xt4 T4 E SW4 VSS valgap_trim_segment width=1u $ about 912 ohm, code bit 4

* R1, sixteen units of the R2 unit so the ratio tracks
xr1a E R1A VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1b R1A R1B VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1c R1B R1C VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1d R1C R1D VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1e R1D R1E VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1f R1E R1F VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1g R1F R1G VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1h R1G R1H VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1i R1H R1I VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1j R1I R1J VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1k R1J R1K VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1l R1K R1L VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1m R1L R1M VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1n R1M R1N VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1o R1N R1P VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4
xr1p R1P VSS VSS rppd w=1u l=10u b=0 $ R1 unit, 16 units give the PTAT gain 2 R1/R2 near 7.4

* R4 over R5, VBG = VB (1 + R4/R5) with VB on its zero-TC value
xr4 VBG VB VSS rppd w=1u l=107u b=0 $ 27.6 kOhm, R4/R5 = 0.153 lifts VB 1.040 V to VBG 1.20 V
xr5a VB R5A VSS rppd w=1u l=100u b=0 $ R5 unit, 25.8 kOhm, divider near 6 uA
xr5b R5A R5B VSS rppd w=1u l=100u b=0 $ R5 unit, 25.8 kOhm, divider near 6 uA
xr5c R5B R5C VSS rppd w=1u l=100u b=0 $ R5 unit, 25.8 kOhm, divider near 6 uA
xr5d R5C R5D VSS rppd w=1u l=100u b=0 $ R5 unit, 25.8 kOhm, divider near 6 uA
xr5e R5D R5E VSS rppd w=1u l=100u b=0 $ R5 unit, 25.8 kOhm, divider near 6 uA
xr5f R5E R5F VSS rppd w=1u l=100u b=0 $ R5 unit, 25.8 kOhm, divider near 6 uA
xr5g R5F VSS VSS rppd w=1u l=100u b=0 $ R5 unit, 25.8 kOhm, divider near 6 uA

* NMOS cascodes, Vov near 0.3 V at 5 uA, L=6u for Early voltage and flicker
xmc1 D1 VCASN C1 VSS sg13_hv_nmos w=4u l=6u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ Vov near 0.3 V at 5 uA, long L for Early voltage and flicker
xmc2 PG VCASN C2 VSS sg13_hv_nmos w=4u l=6u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ matches xmc1

* Cascode bleed, keeps each cascode out of deep subthreshold at zero core current
xmb1 C1 VCASN VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ a few hundred nA, so the cascode never sinks into deep subthreshold
xmb2 C2 VCASN VSS VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ matches xmb1

* Collector clamps, on only while VCASN is pulled low
* In power-down the cascodes and bleeds are off, so the collectors float and the input
* pair's gate capacitance lifts them with VDDA. Each clamp conducts once its collector
* passes one PMOS threshold above VCASN, and is reverse biased by 1.2 V in operation.
xmk1 VSS VCASN C1 C1 sg13_hv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ small, only holds leakage and coupled charge
xmk2 VSS VCASN C2 C2 sg13_hv_pmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ small, only holds leakage and coupled charge

* PMOS mirror, diode on the Q2 side, |Vgs| near 1.1 V at 5 uA
xmp2 PG PG VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ |Vgs| near 1.1 V at 5 uA, L=4u for matching
xmp1 D1 PG VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ matches xmp2

* Error amplifier input pair, large area for offset and flicker
xma O1 C1 TAIL VDDA sg13_hv_pmos w=16u l=4u ng=2 as=2.4p ad=4.8p ps=19.2u pd=26.4u $ large area for offset and flicker, 2 uA each
xmb O2 C2 TAIL VDDA sg13_hv_pmos w=16u l=4u ng=2 as=2.4p ad=4.8p ps=19.2u pd=26.4u $ matches xma

* Wire loads
xw1 VB VSS cparasitic c=60f $ estimated route
xw2 E VSS cparasitic c=40f $ estimated route
xw3 C1 VSS cparasitic c=40f $ estimated route
xw4 C2 VSS cparasitic c=40f $ estimated route
xw5 D1 VSS cparasitic c=20f $ estimated route
xw6 PG VSS cparasitic c=20f $ estimated route

.ends valgap_core
