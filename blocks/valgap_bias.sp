* Valgap bias

.subckt valgap_bias VDDA VSS IBIAS VBG VCASN PCAS IBA IBN IBBUF PD PDB

* Input diode for the 2 uA IBIAS
xmn0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ input diode, 2 uA

* 1 uA sinks
xmn2 IBBUF IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 1 uA to the buffer
xmn3 PCAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 1 uA through the PCAS diodes
xmn4 PT IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 1 uA into the PMOS turnaround

* PMOS turnaround, 1 uA sources
xmp0 PT PT VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ turnaround diode, 1 uA
xmp1 IBN PT VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 1 uA to the start-up
xmp2 VCASN PT VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 1 uA into the VCASN replica
xmp3 IBA PT VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ 1 uA to the amplifier

* VCASN, a cascode replica standing on VBG
* The core cascodes carry eight times its current at eight times its width, so their
* sources, the collectors, sit at VBG, about 0.16 V above VB, and follow VB from zero on.
xmr VCASN VCASN VBG VSS sg13_hv_nmos w=1u l=6u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ an eighth of the core cascode

* PCAS, two PMOS diodes below VDDA
xmq1 PQ PQ VDDA VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ PCAS diode, |Vgs| near 1.24 V at 1 uA
xmq2 PCAS PCAS PQ VDDA sg13_hv_pmos w=2u l=4u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ PCAS diode, |Vgs| near 1.24 V at 1 uA

* Power-down, VCASN falls first and IBIAS is returned to VSS
xmd1 VCASN PD VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ weak, so VCASN falls over about a microsecond and does not kick the collectors below VSS
xmd2 IBIAS PD VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ returns the IBIAS current to VSS in power-down
xmd3 PT PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ turns the PMOS turnaround off in power-down

* Wire loads
xw1 VCASN VSS cparasitic c=40f $ estimated route
xw2 PCAS VSS cparasitic c=20f $ estimated route

.ends valgap_bias
