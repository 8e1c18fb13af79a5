droop bench
* ----------------------------------------------------------------------
* droop.sp    Hold droop over a 200 ns window
* ----------------------------------------------------------------------

* Default tolerances leave about 10 uV of numerical droop. With these and
* a largest step of 100 ps, the extracted samplers of both kits read within
* 4 uV of a 5 ps step at ff_cold_high, as a 20 ps step does.
.options reltol=1e-5 vntol=1e-7

* The hold-state operating point of the extracted SG13G2 sampler failed at
* ss, 1.32 V, 125 C with high passives, where M and REF float between off
* devices. 1e12 ohm to ground mends it. It takes at most about 1 pA from
* HOLD, which moved the SKY130 droop by 4 uV and the SG13G2 droop by less.
.options rshunt=1e12

* supplies and reference
VDD     vdd     0       {vdd}
VSS     vss     0       0
IREF    ibias   0       20u

* held input, and the clock: two cycles, then the hold edge at 70 ns
* and a hold of 240 ns, past the 202 ns window
VIN     in      0       0
VTRACK  track   0       PWL(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0
+                           50.1n {vdd} 70n {vdd} 70.1n 0 310n 0 310.1n {vdd})

* HOLD unloaded, its worst case for droop
XDUT    in hold track ibias vdd vss vss sampler

.control
set num_threads=1

* Each held input prints its own figure, so every level is judged. The
* largest of the three is printed once a run for the mismatch row, which
* takes one value a sample. It starts below zero, so a run in which no
* level was measured prints a figure that no max row accepts.
let largest_mv = -1
foreach level -0.16 0 0.16
  alter vin dc = $level
  tran 100p 330n

  * window from 2 ns to 202 ns after the hold edge
  let track_level = v(track) / v(vdd)
  meas tran hold_edge when track_level=0.5 fall=2
  let window_start = hold_edge + 2n
  let window_stop  = hold_edge + 202n

  * The window's end is found only between the hold edge and the next
  * rise of TRACK, so a clock that re-tracks inside the window fails this
  * measure and, through it, the droop figure.
  meas tran retrack     when track_level=0.5 rise=1 from=hold_edge
  meas tran window_end  when time=window_stop from=hold_edge to=retrack

  * largest change of HOLD from its value at the window's start
  meas tran hold_start  find v(hold) at=window_start
  let change = abs(v(hold) - hold_start)
  meas tran droop_v     max change from=window_start to=window_end
  let droop_mv = 1e3 * droop_v
  echo "droop_mv = $&droop_mv"
  if droop_mv > largest_mv
    let largest_mv = droop_mv
  end
end
echo "droop_largest_mv = $&largest_mv"
.endc

.end
