* Valgap level shifter

.subckt valgap_level_shifter VDDA VDDO VDDD VSS IN OUT OUTB

* invert IN on VDDD
xmp0 INB IN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ gate load of xmn2 only
xmn0 INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ gate load of xmn2 only

* pull the latch nodes down
xmn1 A IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ sinks 6.6x xmp1 at ss, -20 C, 1.08 V gate, 3.6 V
xmn2 B INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ sinks 6.6x xmp2 at ss, -20 C, 1.08 V gate, 3.6 V

* hold A high through B
xmp1 A B VDDA VDDA sg13_hv_pmos w=0.3u l=4u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long so xmn1 overrides it

* invert A onto B
xmp2 B A VDDA VDDA sg13_hv_pmos w=0.3u l=4u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long so xmn2 overrides it
xmn3 B A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ clears B once A is high

* pull A up while VDDD is off
* One long device under a diode leaves the pull-up near cutoff while VDDD is up and
* sources tens of nA with VDDD at 0 V, far above the off leakage of xmn1. A longer stack
* of such devices was tried first, and its inner nodes swung several volts below VSS when
* the latch flipped, which stopped ngspice.
xmp3 A VDDD p1 VDDA sg13_hv_pmos w=0.3u l=50u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ long, sets the nA level
xmp10 p1 p1 VDDA VDDA sg13_hv_pmos w=0.3u l=50u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ diode, cuts the drive by one threshold while VDDD is up

* steer the latch during a VDDA ramp
xmp11 VDDA A VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ gate cap lifts A with VDDA
xmn11 VSS B VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ gate cap holds B at VSS

* buffer the outputs on VDDO, which is VDDA itself or a filtered copy of it
xmp12 OUT A VDDO VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 60 fF in about 1 ns
xmn12 OUT A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 60 fF in about 1 ns
xmp13 OUTB OUT VDDO VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ 60 fF in about 1 ns
xmn13 OUTB OUT VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u $ 60 fF in about 1 ns

.ends valgap_level_shifter
