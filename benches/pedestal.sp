pedestal bench
* ----------------------------------------------------------------------
* pedestal.sp    Hold-step pedestal at three held inputs
* ----------------------------------------------------------------------

* The spread over mismatch is a fraction of a mV, so the default
* tolerances' level error of about 0.5 mV would hide it.
.options reltol=1e-5 vntol=1e-7

* supplies and reference
VDD     vdd     0       {vdd}
VSS     vss     0       0
IREF    ibias   0       20u

* Hold edges at 40, 60 and 80 ns. The first hold edge, at 20 ns, reads
* 0.4 mV off the later ones, and the second reads within 0.02 mV of them.
* IN steps to the next level 5 ns into each hold, well after the pedestal
* is read, so each track phase starts from a settled level.
VTRACK  track   0       PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0
+                           30n 0 30.1n {vdd} 40n {vdd} 40.1n 0
+                           50n 0 50.1n {vdd} 60n {vdd} 60.1n 0
+                           70n 0 70.1n {vdd} 80n {vdd} 80.1n 0)
VIN     in      0       PWL(0 -0.16 45n -0.16 45.1n 0 65n 0 65.1n 0.16)

* HOLD unloaded, as for the hold rows
XDUT    in hold track ibias vdd vss vss sampler

.control
set num_threads=1

* A largest step of 100 ps reads the pedestal within 0.05 mV of a 5 ps
* step on the extracted SG13G2 sampler.
tran 100p 83n

* held waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata held_waveform.txt v(in) v(track) v(hold) v(ibias)

* pedestal at each hold edge
let track_level = v(track) / v(vdd)
foreach edge 2 3 4
  meas tran hold_edge   when track_level=0.5 fall=$edge
  let before = hold_edge - 1n
  let after  = hold_edge + 2n
  meas tran hold_before find v(hold) at=before
  meas tran hold_after  find v(hold) at=after
  let pedestal_{$edge} = 1e3 * (hold_after - hold_before)
end

* The row takes one figure a sample, the pedestal at IN of 0 V.
echo "pedestal_low_mv = $&pedestal_2"
echo "pedestal_mv = $&pedestal_3"
echo "pedestal_high_mv = $&pedestal_4"
.endc

.end
