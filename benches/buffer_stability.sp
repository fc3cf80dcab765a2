* Valgap buffer stability testbench

.include valgap_probed.sp
.include harness.sp

* Macro with the buffer input opened after the filter
xdut vdda vddd 0 en trim0 trim1 trim2 trim3 trim4 ibias vref iptat bufin vfilt valgap_probed_buffer

* Drive, 0 V at DC, adding AC at the buffer input
vdrive bufin vfilt dc 0 ac 1

* Supplies and enable, static
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ven en_drive 0 {vddd}
vlift lift 0 0

.control
set num_threads=1
save bufin vref
ac dec 50 1 1g
write buffer.raw v(bufin) v(vref)
.endc

.end
