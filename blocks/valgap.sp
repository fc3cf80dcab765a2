* Valgap top level

.include valgap_control.sp
.include valgap_level_shifter.sp
.include valgap_gate_filter.sp
.include valgap_bias.sp
.include valgap_core.sp
.include valgap_error_amp.sp
.include valgap_startup.sp
.include valgap_filter.sp
.include valgap_buffer.sp
.include valgap_ptat_mirror.sp

.subckt valgap VDDA VDDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBIAS VREF IPTAT

* Control logic on VDDD
xcontrol VDDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 PDBL SWL0 SWL1 SWL2 SWL3 SWL4 valgap_control

* Level shifters to VDDA, PD held asserted while VDDD is off
* The trim switch gates take a filtered VDDA, since at VDDA itself they cost 12 to 19 dB of
* rejection at 100 kHz with every switch closed.
xshift_pd VDDA VDDA VDDD VSS PDBL PDB PD valgap_level_shifter
xgate_filter VDDA VDDO VSS valgap_gate_filter
xshift_sw0 VDDA VDDO VDDD VSS SWL0 SW0 SWB0 valgap_level_shifter
xshift_sw1 VDDA VDDO VDDD VSS SWL1 SW1 SWB1 valgap_level_shifter
xshift_sw2 VDDA VDDO VDDD VSS SWL2 SW2 SWB2 valgap_level_shifter
xshift_sw3 VDDA VDDO VDDD VSS SWL3 SW3 SWB3 valgap_level_shifter
xshift_sw4 VDDA VDDO VDDD VSS SWL4 SW4 SWB4 valgap_level_shifter

* Reference loop
xbias VDDA VSS IBIAS VBG VCASN PCAS IBA IBN IBBUF PD PDB valgap_bias
xcore VDDA VSS VB VBG VCASN PG D1 C1 C2 E EQ1 TAIL O1 O2 SW0 SW1 SW2 SW3 SW4 PD PDB valgap_core
xamp VDDA VSS TAIL O1 O2 VBG IBA HOLD PD PDB valgap_error_amp
xstartup VDDA VSS PG HOLD IBN PD valgap_startup

* Output path
xfilter VBG VFILT VSS valgap_filter
xbuffer VDDA VSS VFILT VREF VREF IBBUF PD valgap_buffer
xptat VDDA PG PCAS IPTAT PD valgap_ptat_mirror

* Wire loads of the routes between blocks
xw_pd PD VSS cparasitic c=60f $ estimated route
xw_pdb PDB VSS cparasitic c=60f $ estimated route
xw_sw0 SW0 VSS cparasitic c=30f $ estimated route
xw_sw1 SW1 VSS cparasitic c=30f $ estimated route
xw_sw2 SW2 VSS cparasitic c=30f $ estimated route
xw_sw3 SW3 VSS cparasitic c=30f $ estimated route
xw_sw4 SW4 VSS cparasitic c=30f $ estimated route
xw_vbg VBG VSS cparasitic c=50f $ estimated route
xw_pg PG VSS cparasitic c=40f $ estimated route
xw_vcasn VCASN VSS cparasitic c=30f $ estimated route
xw_vref VREF VSS cparasitic c=100f $ estimated route
xw_iptat IPTAT VSS cparasitic c=50f $ estimated route

.ends valgap
