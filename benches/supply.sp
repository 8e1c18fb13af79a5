supply bench
* ----------------------------------------------------------------------
* supply.sp    Mean supply current at the test period
* ----------------------------------------------------------------------

* supplies and reference
VDD     vdd     0       {vdd}
VSS     vss     0       0
IREF    ibias   0       20u

* input at mid-range and the clock: 25 ns period, 15 ns track, 10 ns hold
VIN     in      0       0
VTRACK  track   0       PULSE(0 {vdd} 10n 100p 100p 14.9n 25n)

XDUT    in hold track ibias vdd vss vss sampler

.control
set num_threads=1
tran 50p 262n

* The first six periods settle the bootstrap capacitor and the bias, so
* the next four, from one rising edge of TRACK to the fifth, are averaged.
* The reference current leaves IBIAS through the follower's diode from
* VDD, so it is already part of i(vdd) and is not added.
meas tran supply_mean avg i(vdd) from=160n to=260n
let current_ua = -1e6 * supply_mean
echo "current_ua = $&current_ua"
.endc

.end
