supply bench
* ----------------------------------------------------------------------
* supply.sp    Mean supply current over one sampling cycle
* ----------------------------------------------------------------------

* supplies and reference
VDD     vdd     0       {vdd}
VSS     vss     0       0
IREF    ibias   0       20u

* input at mid-range and the clock: 20 ns track, 200 ns hold
VIN     in      0       0
VTRACK  track   0       PULSE(0 {vdd} 10n 100p 100p 19.9n 220n)

XDUT    in hold track ibias vdd vss vss sampler

.control
set num_threads=1
tran 200p 460n

* The first cycle settles the bootstrap capacitor and the bias, so the
* second cycle, from one rising edge of TRACK to the next, is averaged.
* The reference current leaves IBIAS through the follower's diode from
* VDD, so it is already part of i(vdd) and is not added.
meas tran supply_mean avg i(vdd) from=230n to=450n
let current_ua = -1e6 * supply_mean
echo "current_ua = $&current_ua"
.endc

.end
