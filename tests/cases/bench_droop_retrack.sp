droop guard against a clock that re-tracks
* ----------------------------------------------------------------------
* bench_droop_retrack.sp    Droop measures under a clock re-tracking early
* ----------------------------------------------------------------------

.options reltol=1e-5 vntol=1e-7

* The plan's first clock re-tracked 200 ns after the hold edge, inside
* the 202 ns window. Tests set retrack to other values.
.param  vdd     = 1.8
.param  retrack = 200n

* supplies and reference
VDD     vdd     0       {vdd}
VSS     vss     0       0
IREF    ibias   0       20u

* held input, and droop.sp's clock with its second hold ended at retrack
VIN     in      0       0
VTRACK  track   0       PWL(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0 50n 0
+                           50.1n {vdd} 70n {vdd} 70.1n 0 {70n + retrack} 0
+                           {70.1n + retrack} {vdd})

XDUT    in hold track ibias vdd vss vss sampler

* Ideal track and hold with a known leak: 250 fF and 1 Gohm lose
* 0.128 mV of a 160 mV held value in 200 ns. RBIAS only gives the
* reference current a path.
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
SSAMPLE IN      HOLD    TRACK   VSS     track_switch
CHOLD   HOLD    VSS     250f
RLEAK   HOLD    VSS     1g
RBIAS   IBIAS   VDD     10k
.model  track_switch sw vt=0.9 ron=100 roff=1e15
.ends sampler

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
