* Valgap bias

.subckt valgap_bias VDDA VSS IBIAS VCASN PCAS IBP IBN IBBUF PD PDB

* Input diode for the 2 uA IBIAS
xmn0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* 1 uA sinks
xmn1 IBP IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn2 IBBUF IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn3 PCAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmn4 PT IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* PMOS turnaround, 1 uA sources
xmp0 PT PT VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp1 IBN PT VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmp2 VCASN PT VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* VCASN, a cascode replica over a diode that sets the collectors near 0.9 V
xmr VCASN VCASN VC VSS sg13_hv_nmos w=0.8u l=6u ng=1 as=0.24p ad=0.24p ps=2.2u pd=2.2u
xmc VC VC VSS VSS sg13_hv_nmos w=1.5u l=6u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u

* PCAS, two PMOS diodes below VDDA
xmq1 PQ PQ VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmq2 PCAS PCAS PQ VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Power-down, VCASN falls first and IBIAS is returned to VSS
xmd1 VCASN PD VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmd2 IBIAS PD VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmd3 PT PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* Wire loads
xw1 VCASN VSS cparasitic c=40f
xw2 PCAS VSS cparasitic c=20f

.ends valgap_bias
