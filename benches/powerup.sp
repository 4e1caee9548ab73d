hohlweg-mixer power-up with the lo on: collector-emitter stress while vdd and ibias ramp
.param hl=1 lo_dbm=6 flo=24e9 rsource=50
* the vce peak comes as the bias settles with the lo on. with the 200 uA tail reference, runs
* of 45 ns at every corner and range read a vce within 0.5 mV of their 45 ns peak by 36 ns
.param tramp=2n tstop=36n
.param vlo={sqrt(8*rsource*1e-3*pwr(10,lo_dbm/10))}
* trapezoidal integration at a 1.5 ps cap, 28 points a 24 GHz period. at slow_cold in high linearity the
* peak reads 0.2 mV above gear at 0.75 ps (1.2652 against 1.2650 V) at half the newton iterations, while gear
* at 1.5 ps read it 5.6 mV low, since it damps the lo tanks. the step stays at the cap.
.param tmax=1.5p
.options reltol=1e-3 method=trap trtol=14

.include ../cells/hohlweg_mixer.spice

xdut rf lo ifip ifin ifqp ifqn ibias hl vdd 0 hohlweg_mixer

* supply, reference current and range pin ramp together
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
iref 0 ibias pwl(0 0 {tramp} 100u)
vhl hl 0 pwl(0 0 {tramp} {hl*vdd})

* lo on from the start, rf source terminated
vlo lo_source 0 sin(0 {vlo} {flo})
rlo lo_source lo {rsource}
rrf rf 0 {rsource}

* if loads
rifi ifip ifin 2k
cifip ifip 0 200f
cifin ifin 0 200f
rifq ifqp ifqn 2k
cifqp ifqp 0 200f
cifqn ifqn 0 200f

.tran 1p {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.cip) v(xdut.cin) v(xdut.cqp) v(xdut.cqn) v(xdut.cei) v(xdut.ceq)
+ v(xdut.vtaili) v(xdut.xbias.erepi) v(xdut.xbias.bshifti) v(xdut.xbias.cmi)
+ v(xdut.vtailq) v(xdut.xbias.erepq) v(xdut.xbias.bshiftq) v(xdut.xbias.cmq)
run
let vce_ip = v(xdut.cip) - v(xdut.cei)
let vce_in = v(xdut.cin) - v(xdut.cei)
let vce_qp = v(xdut.cqp) - v(xdut.ceq)
let vce_qn = v(xdut.cqn) - v(xdut.ceq)
let vce_replica_i = v(xdut.vtaili) - v(xdut.xbias.erepi)
let vce_replica_q = v(xdut.vtailq) - v(xdut.xbias.erepq)
let vce_shift_i = v(xdut.xbias.bshifti) - v(xdut.xbias.cmi)
let vce_shift_q = v(xdut.xbias.bshiftq) - v(xdut.xbias.cmq)
wrdata powerup.txt vce_ip vce_in vce_qp vce_qn vce_replica_i vce_replica_q vce_shift_i vce_shift_q
rusage everything
.endc
.end
