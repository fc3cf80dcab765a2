* Valgap chip harness

* Bias current that collapses smoothly as VDDA loses headroom
bibias 0 ibias i=2u*0.5*(1+tanh((v(vdda)-v(ibias)-0.5)/0.1))

* Trim code through 1 kOhm
.param code=16
vtrim0 trim0_drive 0 {vddd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1_drive 0 {vddd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_drive 0 {vddd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_drive 0 {vddd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4_drive 0 {vddd*(floor(code/16)-2*floor(code/32))}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k

* Enable through 1 kOhm
ren en_drive en 1k

* Reference line of the ADCs
cload vref 0 20p

* IPTAT load
* The diode's source sits on lift, which each bench sets to put the pin near 0 V or 1.5 V.
viptat iptat iptat_load 0
xload iptat_load iptat_load lift lift sg13_hv_nmos w=20u l=1u ng=2 as=3p ad=6p ps=21.2u pd=32.4u
