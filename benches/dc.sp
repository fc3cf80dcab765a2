* Valgap operating point testbench

.include ../blocks/valgap.sp
.include harness.sp

* Macro
xdut vdda vddd 0 en trim0 trim1 trim2 trim3 trim4 ibias vref iptat valgap

* Supplies, EN high for the operating point, then low for 20 us in the transient
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_drive 0 pwl(0 {vddd} 1u {vddd} 1.001u 0 21u 0 21.001u {vddd})
vlift lift 0 0

* Guide the operating point to the conducting state, whose level the transient then checks
.nodeset v(xdut.vbg)=1.2 v(xdut.vb)=1.04 v(xdut.xcore.e)=0.41 v(xdut.c1)=0.9 v(xdut.c2)=0.9
.nodeset v(xdut.pg)={vdd-1.1} v(xdut.vcasn)=2.1 v(xdut.hold)=0 v(vref)=1.2

.control
set num_threads=1

* Operating point with EN high
op
let vref_op = v(vref)
let vbg_op = v(xdut.vbg)
let vref_v = vref_op
print vref_v

* Record the bias points of the core
let vb_v = v(xdut.vb)
let pg_v = v(xdut.pg)
let vcasn_v = v(xdut.vcasn)
let pcas_v = v(xdut.pcas)
let c2_v = v(xdut.c2)
let d1_v = v(xdut.xcore.d1)
print vb_v pg_v vcasn_v pcas_v c2_v d1_v

* Check it against a restart from EN rising
save vref xdut.vbg
tran 50n 100u
meas tran vref_tran avg v(vref) from=95u to=100u
meas tran vbg_tran avg v(xdut.vbg) from=95u to=100u
let op_error_mv = 1000*max(abs(vref_tran - op1.vref_op), abs(vbg_tran - op1.vbg_op))
print op_error_mv
.endc

.end
