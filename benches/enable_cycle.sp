* Valgap enable cycle testbench

.include ../blocks/valgap.sp
.include harness.sp

* Macro
xdut vdda vddd 0 en trim0 trim1 trim2 trim3 trim4 ibias vref iptat valgap

* Supplies from 0 V over 1 us, then EN rising at 2 us
* The operating point is taken with every supply at 0 V, since with VDDA up and EN low it
* failed on the extracted core.
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})

* EN high for 300 us from 2 us, so that VREF settles at every corner, then low for 50 ns, 1 us,
* 3 us, 10 us and 100 us, each rise followed by 100 us high. The edges take 1 ns.
* At slow_cold the output filter's time constant is near 8 us, so each restart is settled to
* under 0.001% before the next EN fall, and no restart carries the one before it.
ven en_drive 0 pwl(0 0 2u 0 2.001u {vddd}
+ 302u {vddd} 302.001u 0 302.05u 0 302.051u {vddd}
+ 402.05u {vddd} 402.051u 0 403.05u 0 403.051u {vddd}
+ 503.05u {vddd} 503.051u 0 506.05u 0 506.051u {vddd}
+ 606.05u {vddd} 606.051u 0 616.05u 0 616.051u {vddd}
+ 716.05u {vddd} 716.051u 0 816.05u 0 816.051u {vddd})
vlift lift 0 0

* Solve with KLU
* On the extracted core it runs several times faster than the default solver, with the same
* figures. The deck starts from every supply at 0 V, where its operating point converges with KLU.
.options klu

.control
set num_threads=1
save vref xdut.vbg xdut.c1 xdut.c2 xdut.e xdut.eq1
tran 100n 916.05u

* Take the final value from the settled VREF, in the 5 us before EN first falls
* The run stops if VREF still moves by more than 0.001% over the 20 us before that, since every
* restart is judged against this value.
let fell_at = 302e-6
let before_fall = fell_at - 5e-6
let drift_from = fell_at - 25e-6
let drift_to = fell_at - 20e-6
meas tran vref_final avg v(vref) from=$&before_fall to=$&fell_at
meas tran vref_earlier avg v(vref) from=$&drift_from to=$&drift_to
let reference_drift_uv = 1e6*(vref_final - vref_earlier)
print vref_final reference_drift_uv
if abs(reference_drift_uv) > 1e-5*1e6*vref_final
  echo "enable_cycle: VREF still moves before EN first falls"
  quit 1
end
let error_pct = 100*abs(v(vref) - vref_final)/vref_final

* Measure each restart against the settled VREF
* The figures print in the order of the low times: 50 ns, 1 us, 3 us, 10 us, 100 us.
let window = 100e-6
foreach low 50e-9 1e-6 3e-6 10e-6 100e-6
  let rose_at = fell_at + $low
  let window_end = rose_at + window
  let after_50us = rose_at + 50e-6

  * Take the peak above the final value and the error 50 us after the rise
  meas tran vref_peak max v(vref) from=$&rose_at to=$&window_end
  let overshoot_mv = 1000*(vref_peak - vref_final)
  meas tran vref_at50 find v(vref) at=$&after_50us
  let settle_pct = 100*abs(vref_at50 - vref_final)/vref_final
  meas tran vbg_peak_v max v(xdut.vbg) from=$&rose_at to=$&window_end
  print overshoot_mv settle_pct vbg_peak_v

  * Find the time to 0.1%, where the error last falls through it
  * A restart still outside 0.1% at the end of its window stops the run, so no time is printed for it.
  meas tran error_max max error_pct from=$&rose_at to=$&window_end
  meas tran error_end find error_pct at=$&window_end
  if error_end > 0.1
    echo "enable_cycle: VREF not within 0.1% at the end of the window after $low s low"
    quit 1
  end
  let settle_time_us = 0
  if error_max > 0.1
    meas tran settled_at when error_pct=0.1 fall=last from=$&rose_at to=$&window_end
    let settle_time_us = 1e6*(settled_at - rose_at)
  end
  print settle_time_us

  let fell_at = window_end
end

* Find the largest collector-emitter voltage and the lowest collector over every EN edge
let vce_q1 = v(xdut.c1) - v(xdut.eq1)
let vce_q2 = v(xdut.c2) - v(xdut.e)
meas tran vce_q1_max max vce_q1
meas tran vce_q2_max max vce_q2
let vce_max_v = max(vce_q1_max, vce_q2_max)
meas tran c1_min min v(xdut.c1)
meas tran c2_min min v(xdut.c2)
let collector_min_v = min(c1_min, c2_min)
print vce_max_v collector_min_v

* Log the simulation's CPU time
rusage time
.endc

.end
