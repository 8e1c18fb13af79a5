noise bench
* ----------------------------------------------------------------------
* noise.sp    Sampled noise at HOLD, sized by .noise
* ----------------------------------------------------------------------

* supplies and reference
VDD     vdd     0       {vdd}
VSS     vss     0       0
IREF    ibias   0       20u

* The clock gives 6 ns of track in each 10 ns. With 4 ns the extracted
* SKY130 sampler had not settled from the bootstrap's kick at ss_cold_low,
* and its held spread read 38 uV against 103 uV tracked. VTRACKDC is
* raised to VDD for the .noise operating point, which must be in track.
.param  period     = 10n
.param  track_time = 5.9n
VTRACK  track   clock   PULSE(0 {vdd} 2n 100p 100p {track_time} {period})
VTRACKDC clock  0       DC 0

* Input at 0 V with a Gaussian source in series, sized below from the
* .noise analysis. trrandom is used, not trnoise, because trnoise does not
* repeat for a fixed seed. Its steps start 13 ps late: a step that meets a
* clock edge stalls the time step.
VIN     source  0       DC 0 AC 1
VUNIT   unit    0       DC 0 TRRANDOM(2 100p 13p 1 0)
ENOISE  in      source  unit    0       0

* CB floats at DC, so the .noise operating point holds CB at its tracked
* voltage through RFORCE. At 10 Mohm it is at most a thirtieth of CB's
* admittance at 1 MHz, and less above, and 1 nA of leakage moves the held
* voltage by 10 mV. It is opened to 1e15 ohm in the transients.
VFORCE  xdut.ct force   DC 0
RFORCE  force   xdut.bot 1e15

* HOLD unloaded, its worst case for noise
XDUT    in hold track ibias vdd vss vss sampler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CB's voltage late in the fourth track phase
tran 100p 38n
let boost = v(xdut.ct) - v(xdut.bot)
meas tran boost_v find boost at=37.5n

* tracked noise at HOLD from 1 MHz to 100 GHz, with each device's share
let supply_v = v(vdd)[0]
alter vtrackdc dc = $&supply_v
alter vforce dc = $&boost_v
alter rforce = 1e7
noise v(hold) vin dec 20 1meg 100g 1
setplot noise2
print all > noise_parts.txt

* Size the source so that its share at HOLD in track is the .noise
* total: a step of ts and sigma s has a one-sided density of
* 2 s^2 ts sinc^2(f ts) at the input.
setplot noise1
let tracked_v = noise2.onoise_total
let step  = 100e-12
let x     = pi * real(frequency) * step
let sinc  = sin(x) / x
let gain2 = (onoise_spectrum / inoise_spectrum)^2 * sinc^2
let area  = integ(real(gain2))
let sigma = tracked_v / sqrt(2 * step * area[length(area) - 1])
echo "noise_source_sigma_v = $&sigma"

* 100 held values, from the sixth hold edge on. With a 4 ns track the
* third edge of the extracted SKY130 sampler read 1.1 mV off the later
* ones.
alter vtrackdc dc = 0
alter rforce = 1e15
alter enoise gain = $&sigma
tran 100p 1052n 40n
linearize v(track) v(vdd) v(hold)
wrdata noise_held.txt v(track) v(vdd) v(hold)
.endc

.end
