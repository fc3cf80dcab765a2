* Valgap error loop stability testbench

.include valgap_probed.sp
.include harness.sp

* Macro with the error loop opened at VBG
xdut vdda vddd 0 en trim0 trim1 trim2 trim3 trim4 ibias vref iptat before after valgap_probed_loop

* Probe, 0 V at DC, injecting AC between the amplifier output and the divider
vprobe after before dc 0 ac 1

* Supplies and enable, static
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_drive 0 {vddd}
vlift lift 0 0

.control
set num_threads=1
save before after
ac dec 50 1 1g
write loop.raw v(before) v(after)
.endc

.end
