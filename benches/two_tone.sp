hohlweg-mixer two-tone intermodulation on transistors
.param hl=1 lo_dbm=6 rf_dbm=-12
.param flo=24e9 f1=24.24e9 f2=24.28e9 rsource=50
.param tstart=1n tstop={tstart+1/(f2-f1)}
.param vlo={sqrt(8*rsource*1e-3*pwr(10,lo_dbm/10))}
.param vrf={sqrt(8*rsource*1e-3*pwr(10,rf_dbm/10))}
.csparam flo={flo}
.csparam f1={f1}
.csparam f2={f2}
.csparam tstart={tstart}
.csparam rf_dbm={rf_dbm}
* the third-order products lie 40 to 60 dB below the if, so reltol is ten times tighter than in the other benches
.options reltol=1e-5 method=gear

.include ../cells/hohlweg_mixer.spice

xdut rf lo ifip ifin ifqp ifqn ibias hl vdd 0 hohlweg_mixer

* supply, reference current and range pin
vsupply vdd 0 {vdd}
iref 0 ibias 100u
vhl hl 0 {hl*vdd}

* lo, and two rf tones of equal available power, each through the 50 ohm source
vlo lo_source 0 sin(0 {vlo} {flo})
rlo lo_source lo {rsource}
vrf1 rf_one 0 sin(0 {vrf} {f1})
vrf2 rf_source rf_one sin(0 {vrf} {f2})
rrf rf_source rf {rsource}

* if loads
rifi ifip ifin 2k
cifip ifip 0 200f
cifin ifin 0 200f
rifq ifqp ifqn 2k
cifqp ifqp 0 200f
cifqn ifqn 0 200f

.tran 0.5p {tstop} 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_source) v(ifip) v(ifin) v(ifqp) v(ifqn)
run
let rf_source = v(rf_source)
let if_i = v(ifip) - v(ifin)
let if_q = v(ifqp) - v(ifqn)
wrdata two_tone.txt rf_source if_i if_q
echo "flo $&flo" > two_tone_params.txt
echo "f1 $&f1" >> two_tone_params.txt
echo "f2 $&f2" >> two_tone_params.txt
echo "tstart $&tstart" >> two_tone_params.txt
echo "rf_dbm $&rf_dbm" >> two_tone_params.txt
rusage everything
.endc
.end
