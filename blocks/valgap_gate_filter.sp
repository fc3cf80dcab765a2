* Valgap trim gate supply filter

.subckt valgap_gate_filter VDDA VDDO VSS

* series rhigh, six 200-square units
xr1 VDDA n1 VSS rhigh w=0.5u l=100u b=0 $ 324 kOhm, six give 1.9 MOhm
xr2 n1 n2 VSS rhigh w=0.5u l=100u b=0 $ 324 kOhm, six give 1.9 MOhm
xr3 n2 n3 VSS rhigh w=0.5u l=100u b=0 $ 324 kOhm, six give 1.9 MOhm
xr4 n3 n4 VSS rhigh w=0.5u l=100u b=0 $ 324 kOhm, six give 1.9 MOhm
xr5 n4 n5 VSS rhigh w=0.5u l=100u b=0 $ 324 kOhm, six give 1.9 MOhm
xr6 n5 VDDO VSS rhigh w=0.5u l=100u b=0 $ 324 kOhm, six give 1.9 MOhm

* shunt cap_cmim
* The five switch gates hold about 3 pF, so a code change sags VDDO by a fifth for a few tens of us.
xc1 VDDO VSS cap_cmim w=82u l=82u $ about 10 pF, 8 kHz with the series resistor

.ends valgap_gate_filter
