track bench
* ----------------------------------------------------------------------
* track.sp    Track bandwidth by multitone and gain by steps
* ----------------------------------------------------------------------

* supplies and reference
VDD     vdd     0       {vdd}
VSS     vss     0       0
IREF    ibias   0       20u

* Two full hold and track cycles before anything is measured, because the
* boost node of the hold operating point opens the switch late in the
* first track phase. TRACK then stays high from 50 ns.
VTRACK  track   0       PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0
+                           30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd})

* Input: gain steps, then the tones of huetap.measure.multitone, which
* checks each at IN. Every tone is 10 MHz times a whole number one above a
* multiple of three, so no sum or difference of two tones lands on a tone.
.param  tone_amplitude = 2m
.param  step_amplitude = 0
VSTEP   in      tone0   PWL(0 0 60n 0 60.1n {step_amplitude} 80n {step_amplitude}
+                           80.1n {-step_amplitude})
VT10    tone0   tone1   SIN(0 {tone_amplitude} 10meg)
VT40    tone1   tone2   SIN(0 {tone_amplitude} 40meg)
VT100   tone2   tone3   SIN(0 {tone_amplitude} 100meg)
VT190   tone3   tone4   SIN(0 {tone_amplitude} 190meg)
VT280   tone4   tone5   SIN(0 {tone_amplitude} 280meg)
VT370   tone5   tone6   SIN(0 {tone_amplitude} 370meg)
VT430   tone6   tone7   SIN(0 {tone_amplitude} 430meg)
VT490   tone7   tone8   SIN(0 {tone_amplitude} 490meg)
VT550   tone8   tone9   SIN(0 {tone_amplitude} 550meg)
VT610   tone9   tone10  SIN(0 {tone_amplitude} 610meg)
VT670   tone10  tone11  SIN(0 {tone_amplitude} 670meg)
VT730   tone11  tone12  SIN(0 {tone_amplitude} 730meg)
VT790   tone12  tone13  SIN(0 {tone_amplitude} 790meg)
VT850   tone13  tone14  SIN(0 {tone_amplitude} 850meg)
VT910   tone14  tone15  SIN(0 {tone_amplitude} 910meg)
VT970   tone15  tone16  SIN(0 {tone_amplitude} 970meg)
VT1030  tone16  tone17  SIN(0 {tone_amplitude} 1030meg)
VT1090  tone17  tone18  SIN(0 {tone_amplitude} 1090meg)
VT1150  tone18  tone19  SIN(0 {tone_amplitude} 1150meg)
VT1210  tone19  tone20  SIN(0 {tone_amplitude} 1210meg)
VT1300  tone20  tone21  SIN(0 {tone_amplitude} 1300meg)
VT1420  tone21  tone22  SIN(0 {tone_amplitude} 1420meg)
VT1510  tone22  tone23  SIN(0 {tone_amplitude} 1510meg)
VT1750  tone23  tone24  SIN(0 {tone_amplitude} 1750meg)
VT2020  tone24  tone25  SIN(0 {tone_amplitude} 2020meg)
VT2500  tone25  tone26  SIN(0 {tone_amplitude} 2500meg)
VT2980  tone26  0       SIN(0 {tone_amplitude} 2980meg)

* HOLD's maximum external load
CLOAD   hold    vss     {external_load}

XDUT    in hold track ibias vdd vss vss sampler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Multitone window of 100 ns for huetap.measure.multitone. It opens 100 ns
* after TRACK's last rise, because the follower output drifts by tens of
* uV before then, and a drift leaks into the 10 MHz reference tone.
tran 10p 250n 150n
linearize v(in) v(hold)
wrdata multitone.txt v(in) v(hold)

* Gain steps of +-10 mV about 0 V. A largest step of 50 ps reads the gain
* within 0.002 dB of a 10 ps step on both kits' extracted samplers.
alterparam tone_amplitude = 0
alterparam step_amplitude = 10m
reset
tran 50p 100n
meas tran in_high   avg v(in)   from=75n to=80n
meas tran in_low    avg v(in)   from=95n to=100n
meas tran hold_high avg v(hold) from=75n to=80n
meas tran hold_low  avg v(hold) from=95n to=100n
let gain_db = 20 * log10((hold_high - hold_low) / (in_high - in_low))
echo "gain_db = $&gain_db"
.endc

.end
