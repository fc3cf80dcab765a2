* Valgap reference filter

.subckt valgap_filter IN OUT VSS

* series rhigh, four 46-square segments
xr1 IN n1 VSS rhigh w=1u l=44u b=0 $ 65 kOhm, four give 261 kOhm
xr2 n1 n2 VSS rhigh w=1u l=44u b=0 $ 65 kOhm, four give 261 kOhm
xr3 n2 n3 VSS rhigh w=1u l=44u b=0 $ 65 kOhm, four give 261 kOhm
xr4 n3 OUT VSS rhigh w=1u l=44u b=0 $ 65 kOhm, four give 261 kOhm

* shunt cap_cmim, four 5 pF plates
xc1 OUT VSS cap_cmim w=57.7u l=57.7u $ about 5 pF, four give 20 pF and 5.2 us
xc2 OUT VSS cap_cmim w=57.7u l=57.7u $ about 5 pF, four give 20 pF and 5.2 us
xc3 OUT VSS cap_cmim w=57.7u l=57.7u $ about 5 pF, four give 20 pF and 5.2 us
xc4 OUT VSS cap_cmim w=57.7u l=57.7u $ about 5 pF, four give 20 pF and 5.2 us

.ends valgap_filter
