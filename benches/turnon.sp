hohlweg-mixer bias turn-on: tail currents after vdd, ibias and hl ramp up with the lo off
.param hl=1 flo=24e9 rsource=50
.param tramp=2n tstop=1.5u final=0.5u
.csparam final={final}
.csparam tstop={tstop}
* with no lo swing the step can grow far beyond the lo-driven decks. 0.5 ns reads the turn-on
* time 0.08 ns short of a 0.1 ns cap at tt, against 0.33 ns short with a 1 ns cap.
.param tmax=0.5n
.options reltol=1e-4 method=gear

.include ../cells/hohlweg_mixer.spice

xdut rf lo ifip ifin ifqp ifqn ibias hl vdd 0 hohlweg_mixer

* supply, reference current and range pin ramp together
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
iref 0 ibias pwl(0 0 {tramp} 100u)
vhl hl 0 pwl(0 0 {tramp} {hl*vdd})

* lo source of zero amplitude, rf source terminated
vlo lo_source 0 sin(0 0 {flo})
rlo lo_source lo {rsource}
rrf rf 0 {rsource}

* if loads
rifi ifip ifin 2k
cifip ifip 0 200f
cifin ifin 0 200f
rifq ifqp ifqn 2k
cifqp ifqp 0 200f
cifqn ifqn 0 200f

.tran 10p {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @n.xdut.xbufi.xtail.nsg13_lv_nmos[ids] @n.xdut.xbufq.xtail.nsg13_lv_nmos[ids]
run
let tailid_i = @n.xdut.xbufi.xtail.nsg13_lv_nmos[ids]
let tailid_q = @n.xdut.xbufq.xtail.nsg13_lv_nmos[ids]
wrdata turnon.txt tailid_i tailid_q
echo "final $&final" > turnon_params.txt
echo "tstop $&tstop" >> turnon_params.txt
rusage everything
.endc
.end
