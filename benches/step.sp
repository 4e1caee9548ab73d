hohlweg-mixer tail loop settling after a 5 % step of ibias with the lo running
.param hl=1 lo_dbm=6 flo=24e9
.param rsource=50
.param tstep=1.5n tstop={tstep+24n} band=0.1
.param vlo={sqrt(8*rsource*1e-3*pwr(10,lo_dbm/10))}
.csparam flo={flo}
.csparam tstep={tstep}
.csparam band={band}
* trapezoidal integration at a 1.5 ps cap, 28 points a 24 GHz period, as in the powerup and rangeswitch
* benches. at slow_cold it reads the settling time 0.17 ns shorter than gear at 0.75 ps (12.25 against
* 12.42 ns) and the tail steps within 0.01 of a percent, at 0.55 times the newton iterations. the step stays
* at the cap.
.param tmax=1.5p
.options reltol=1e-3 method=trap trtol=14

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
