hohlweg-mixer tail loop settling after a 5 % step of ibias with the lo running
.param hl=1 lo_dbm=6 flo=24e9
.param rsource=50
.param tstep=1.5n tstop={tstep+24n} band=0.1
.param vlo={sqrt(8*rsource*1e-3*pwr(10,lo_dbm/10))}
.csparam flo={flo}
.csparam tstep={tstep}
.csparam band={band}
* the step is capped just under the size that truncation-error control settles at for this lo drive,
* because a larger step is mostly rejected after its newton solve. trtol=14 is looser than in the
* quadrature and conversion benches, since the settling time judged here did not move with it.
.param tmax={lo_dbm > 3 ? 0.75p : 0.9p}
.options reltol=1e-4 method=gear trtol=14

.include ../cells/hohlweg_mixer.spice

xdut rf lo ifip ifin ifqp ifqn ibias hl vdd 0 hohlweg_mixer

* supply and range pin
vsupply vdd 0 {vdd}
vhl hl 0 {hl*vdd}

* reference current steps from 100 to 105 uA in 10 ps once the lo has settled
iref 0 ibias pwl(0 100u {tstep} 100u {tstep+10p} 105u)

* lo through its 50 ohm source, rf source terminated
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

.tran 0.5p {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.vtaili) v(xdut.vtailq)
+ @n.xdut.xbufi.xtail.nsg13_lv_nmos[ids] @n.xdut.xbufq.xtail.nsg13_lv_nmos[ids]
run
let tailid_i = @n.xdut.xbufi.xtail.nsg13_lv_nmos[ids]
let tailid_q = @n.xdut.xbufq.xtail.nsg13_lv_nmos[ids]
let gate_i = v(xdut.vtaili)
let gate_q = v(xdut.vtailq)
wrdata step.txt tailid_i tailid_q gate_i gate_q
echo "flo $&flo" > step_params.txt
echo "tstep $&tstep" >> step_params.txt
echo "band $&band" >> step_params.txt
rusage everything
.endc
.end
