* Valgap PTAT mirror

.subckt valgap_ptat_mirror VDDA PG PCAS IPTAT PD

* copy the core diode
xmp1 D1 PG VDDA VDDA sg13_hv_pmos w=13.6u l=14u ng=2 as=4.08p ad=4.08p ps=16.2u pd=16.2u $ 0.57 of the core mirror, IPTAT near 5 uA at typical

* cascode the copy
xmc1 D2 PCAS D1 VDDA sg13_hv_pmos w=16u l=4u ng=2 as=2.4p ad=4.8p ps=19.2u pd=26.4u $ holds D1 within 10 mV of PG for equal Vds in both copies

* open the output in power-down
xms1 IPTAT PD D2 VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ passes 5 uA with its source near 1.5 V, off with PD at VDDA

.ends valgap_ptat_mirror
