* Valgap buffer stability testbench

.include valgap_probed.sp
.include harness.sp

* Macro with the buffer loop opened at its feedback gate
xdut vdda vddd 0 en trim0 trim1 trim2 trim3 trim4 ibias vref iptat after valgap_probed_buffer

* Break at the feedback gate, 0 V at DC, from VREF to the gate
* Near the -180 degree point (21 to 24 MHz) the line load makes VREF's impedance small, but the
* gate capacitance of the input pair is not negligible against it, so the loop gain is taken
* from a voltage and a current injection at the same node.
vout before vref dc 0
vprobe probe before dc 0 ac 1
vsense_amp probe inject dc 0
vsense_loop inject after dc 0
iinject 0 inject dc 0 ac 0

* Supplies and enable, static
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_drive 0 {vddd}
vlift lift 0 0

* Guide the operating point to the conducting state
.include enabled.sp
.nodeset v(xdut.vbg)=1.19 v(vref)=1.19 v(after)=1.19

.control
set num_threads=1
save before after vsense_amp#branch vsense_loop#branch

* Inject a voltage in series
ac dec 50 1 1g
write buffer_v.raw v(before) v(after)

* Inject a current into the node
alter @vprobe[acmag]=0
alter @iinject[acmag]=1
ac dec 50 1 1g
write buffer_i.raw i(vsense_amp) i(vsense_loop)
.endc

.end
