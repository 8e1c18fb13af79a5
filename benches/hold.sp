hold bench
* ----------------------------------------------------------------------
* hold.sp    Hold-mode feedthrough at 100 MHz
* ----------------------------------------------------------------------

* supplies and reference
VDD     vdd     0       {vdd}
VSS     vss     0       0
IREF    ibias   0       20u

* Hold is a true DC state, with the switch gate pulled to VSS, so an AC
* analysis is valid here. IN and SUB move together, as substrate bounce
* reaches both the probe contact and the guard ring.
VTRACK  track   0       0
VIN     in      0       DC 0 AC 1
VSUB    sub     0       DC 0 AC 1

* HOLD unloaded, its worst case for feedthrough
XDUT    in hold track ibias vdd vss sub sampler

.control
set num_threads=1

* Each input level prints its own figure, so every level is judged.
foreach level -0.16 0 0.16
  alter vin dc = $level
  ac lin 1 100meg 100meg
  let feedthrough_db = vdb(hold)
  echo "feedthrough_db = $&feedthrough_db"
end
.endc

.end
