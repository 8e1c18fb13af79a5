multitone ideal RC
* ----------------------------------------------------------------------
* bench_multitone_rc.sp    Track-bench tones through an ideal RC
* ----------------------------------------------------------------------

* R and C in place of the sampler and its load: 1 kohm and 265 fF,
* a pole at 600.6 MHz
VSS     vss     0       0
RDUT    in      hold    1k
CDUT    hold    vss     265f

* the tones of benches/track.sp, with the step source at zero
.param  tone_amplitude = 2m
VSTEP   in      tone0   0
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 250n 150n
linearize v(in) v(hold)
wrdata multitone.txt v(in) v(hold)
.endc

.end
