linearity bench
* ----------------------------------------------------------------------
* linearity.sp    Track gain spread over five input amplitudes
* ----------------------------------------------------------------------

.options reltol=1e-5 vntol=1e-7

* supplies and reference
VDD     vdd     0       {vdd}
VSS     vss     0       0
IREF    ibias   0       20u

* two full hold and track cycles, then TRACK stays high from 50 ns
VTRACK  track   0       PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0
+                           30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd})

* 100 MHz input in five segments of 120 ns: 20 ns to settle, then ten
* whole cycles measured. Each source adds the step to the next amplitude
* at a zero crossing, so the segments must stay equal to those of
* huetap.measure.linearity, which checks each segment's input amplitude.
VA10    in      step1   SIN(0 10m  100meg 60n)
VA20    step1   step2   SIN(0 10m  100meg 180n)
VA40    step2   step3   SIN(0 20m  100meg 300n)
VA80    step3   step4   SIN(0 40m  100meg 420n)
VA160   step4   0       SIN(0 80m  100meg 540n)

* HOLD's maximum external load
CLOAD   hold    vss     {external_load}

XDUT    in hold track ibias vdd vss vss sampler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* windows from 80 ns to 660 ns for huetap.measure.linearity
tran 20p 660n 80n
linearize v(in) v(hold)
wrdata linearity.txt v(in) v(hold)
.endc

.end
