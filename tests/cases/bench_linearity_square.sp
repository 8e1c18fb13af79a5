linearity square law
* ----------------------------------------------------------------------
* bench_linearity_square.sp    Linearity segments through a square law
* ----------------------------------------------------------------------

* HOLD follows IN with a square term, hold = in + square * in^2. For a
* sine of amplitude A the second harmonic is square * A / 2 of the
* fundamental, so 0.12645 puts the 160 mV segment at -39.9 dB. Tests set
* square to other values.
.param  square = 0.12645

VSS     vss     0       0

* the segments of benches/linearity.sp
VA10    in      step1   SIN(0 10m  100meg 60n)
VA20    step1   step2   SIN(0 10m  100meg 180n)
VA40    step2   step3   SIN(0 20m  100meg 300n)
VA80    step3   step4   SIN(0 40m  100meg 420n)
VA160   step4   0       SIN(0 80m  100meg 540n)

BDUT    hold    vss     V = v(in) + square * v(in) * v(in)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* windows from 80 ns to 660 ns for huetap.measure.linearity
tran 20p 660n 80n
linearize v(in) v(hold)
wrdata linearity.txt v(in) v(hold)
.endc

.end
