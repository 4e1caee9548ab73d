hohlweg-mixer range change with the lo running: gate-bias settling and collector-emitter stress
.param hl=1 lo_dbm=6 flo=24e9 rsource=50
.param tfirst=1.5n tsecond=23.5n tstop=45.5n tedge=100p
.param vlo={sqrt(8*rsource*1e-3*pwr(10,lo_dbm/10))}
.csparam flo={flo}
.csparam tfirst={tfirst}
.csparam tsecond={tsecond}
.csparam tstop={tstop}
* trapezoidal integration at a 1.5 ps cap, 28 points a 24 GHz period. at slow_cold, from high linearity,
* the highest vce reads 1.4037 V against 1.4046 V in a 0.2 ps, reltol 1e-5 quadrature run of the same
* high-linearity state (gear at 0.75 ps: 1.4023 V), and the gate and tail settling times within 0.04 and
* 0.08 ns of gear at 0.75 ps, at 0.56 times the newton iterations. gear at 1.5 ps read the peak 8.5 mV
* low, since it damps the lo tanks. the step stays at the cap.
.param tmax=1.5p
.options reltol=1e-3 method=trap trtol=14

.include ../cells/hohlweg_mixer.spice

xdut rf lo ifip ifin ifqp ifqn ibias hl vdd 0 hohlweg_mixer

* supply and reference current
vsupply vdd 0 {vdd}
iref 0 ibias 100u

* range pin leaves the state given by hl and returns to it
vhl hl 0 pwl(0 {hl*vdd} {tfirst} {hl*vdd} {tfirst+tedge} {(1-hl)*vdd}
+ {tsecond} {(1-hl)*vdd} {tsecond+tedge} {hl*vdd})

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

.tran 1p {tstop} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.vgm) v(xdut.vgx)
+ v(xdut.cip) v(xdut.cin) v(xdut.cqp) v(xdut.cqn) v(xdut.cei) v(xdut.ceq)
+ v(xdut.vtaili) v(xdut.xbias.erepi) v(xdut.xbias.bshifti) v(xdut.xbias.cmi)
+ v(xdut.vtailq) v(xdut.xbias.erepq) v(xdut.xbias.bshiftq) v(xdut.xbias.cmq)
+ @n.xdut.xbufi.xtail.nsg13_lv_nmos[ids] @n.xdut.xbufq.xtail.nsg13_lv_nmos[ids]
run
let gate_main = v(xdut.vgm)
let gate_extra = v(xdut.vgx)
let vce_ip = v(xdut.cip) - v(xdut.cei)
let vce_in = v(xdut.cin) - v(xdut.cei)
let vce_qp = v(xdut.cqp) - v(xdut.ceq)
let vce_qn = v(xdut.cqn) - v(xdut.ceq)
let vce_replica_i = v(xdut.vtaili) - v(xdut.xbias.erepi)
let vce_replica_q = v(xdut.vtailq) - v(xdut.xbias.erepq)
let vce_shift_i = v(xdut.xbias.bshifti) - v(xdut.xbias.cmi)
let vce_shift_q = v(xdut.xbias.bshiftq) - v(xdut.xbias.cmq)
let tailid_i = @n.xdut.xbufi.xtail.nsg13_lv_nmos[ids]
let tailid_q = @n.xdut.xbufq.xtail.nsg13_lv_nmos[ids]
wrdata rangeswitch.txt gate_main gate_extra vce_ip vce_in vce_qp vce_qn vce_replica_i vce_replica_q vce_shift_i vce_shift_q tailid_i tailid_q
echo "flo $&flo" > rangeswitch_params.txt
echo "tfirst $&tfirst" >> rangeswitch_params.txt
echo "tsecond $&tsecond" >> rangeswitch_params.txt
echo "tstop $&tstop" >> rangeswitch_params.txt
rusage everything
.endc
.end
