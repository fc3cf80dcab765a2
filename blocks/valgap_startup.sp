* Valgap start-up

.subckt valgap_startup VDDA VSS PG HOLD VCASN IBN PD

* Bias diode, 1 uA sourced by the bias block
xmnb IBN IBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Sense, a quarter of one core branch against a 0.5 uA sink
xmps SENSE PG VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmns SENSE IBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* HOLD is high until the sensed copy wins
xpi HOLD SENSE VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xni HOLD SENSE VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* VCASN hold level, a cascode replica over a subthreshold diode
xmr VCASN VCASN HR VSS sg13_hv_nmos w=0.8u l=6u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xml HR HR HL VSS sg13_hv_nmos w=20u l=1u ng=2 as=3p ad=6p ps=21.2u pd=32.4u
xmsw HL HOLD VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Power-down keeps HOLD asserted
xmpd SENSE PD VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Wire loads
xw1 HOLD VSS cparasitic c=20f

.ends valgap_startup
