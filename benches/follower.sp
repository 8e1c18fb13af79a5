follower bench
* ----------------------------------------------------------------------
* follower.sp    Follower gain and bandwidth into the hold load
* ----------------------------------------------------------------------

* supplies and reference
VDD     vdd     0       {vdd}
VSS     vss     0       0
IREF    ibias   0       20u

* input, planned hold capacitor and HOLD's maximum external load
VIN     in      0       DC 0 AC 1
CHOLD   out     vss     {hold_load}
CLOAD   out     vss     {external_load}

XDUT    in out ibias vdd vss vss follower

.control
set num_threads=1

* Each input level prints its own figures, so every level is judged.
foreach level -0.16 0 0.16
  alter vin dc = $level
  ac dec 40 1meg 100g
  meas ac gain_db find vdb(out) at=1meg
  let relative_db = vdb(out) - gain_db
  meas ac bandwidth_hz when relative_db=-3
  let bandwidth_mhz = bandwidth_hz / 1e6
  echo "bandwidth_mhz = $&bandwidth_mhz"
end
.endc

.end
