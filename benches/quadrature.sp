hohlweg-mixer lo quadrature at the switch gates, lo-to-rf isolation and buffer stress
.param hl=1 lo_dbm=6 flo=24e9
.param rsource=50
.param tstart=0.7n periods=12 tstop={tstart+periods/flo}
.param vlo={sqrt(8*rsource*1e-3*pwr(10,lo_dbm/10))}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam periods={periods}
.csparam lo_dbm={lo_dbm}
.csparam rsource={rsource}
* trapezoidal integration at a 1.3 ps cap, 32 points a 24 GHz period. at slow_cold, nominal, against a run at
* 0.2 ps with reltol 1e-5 it reads the phase error within 0.011 deg (high linearity) and 0.020 deg (low power)
* and vce_max within 1.2 mV; gear at 0.65 and 0.9 ps was 0.028 and 0.074 deg off, since gear damps the lo
* tanks at these steps, and took 1.4 to 1.8 times the newton iterations. the step stays at the cap, so
* trtol does not act; reltol 1e-4 moved the phase error by 0.023 deg at 1.3 times the iterations.
.param tmax=1.3p
.options reltol=1e-3 method=trap trtol=10

.include ../cells/hohlweg_mixer.spice

xdut rf lo ifip ifin ifqp ifqn ibias hl vdd 0 hohlweg_mixer

* supply, reference current and range pin
vsupply vdd 0 {vdd}
iref 0 ibias 100u
vhl hl 0 {hl*vdd}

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
save v(rf) v(vdd)
+ v(xdut.bip) v(xdut.bin) v(xdut.bqp) v(xdut.bqn)
+ v(xdut.cip) v(xdut.cin) v(xdut.cqp) v(xdut.cqn) v(xdut.cei) v(xdut.ceq) v(xdut.tdi) v(xdut.tdq)
+ v(xdut.xcore.gi1m) v(xdut.xcore.gi3m)
+ v(xdut.xcore.gq1m) v(xdut.xcore.gq3m)
+ v(xdut.vtaili) v(xdut.xbias.erepi) v(xdut.xbias.bshifti) v(xdut.xbias.cmi)
+ v(xdut.vtailq) v(xdut.xbias.erepq) v(xdut.xbias.bshiftq) v(xdut.xbias.cmq)
+ @n.xdut.xbufi.xtail.nsg13_lv_nmos[ids] @n.xdut.xbufq.xtail.nsg13_lv_nmos[ids]
+ v(ifip) v(ifin) v(ifqp) v(ifqn)
run
let rf_port = v(rf)
let gate_i = v(xdut.xcore.gi1m) - v(xdut.xcore.gi3m)
let gate_q = v(xdut.xcore.gq1m) - v(xdut.xcore.gq3m)
let gsingle_ip = v(xdut.xcore.gi1m)
let gsingle_in = v(xdut.xcore.gi3m)
let gsingle_qp = v(xdut.xcore.gq1m)
let gsingle_qn = v(xdut.xcore.gq3m)
let vb_ip = v(xdut.bip)
let vb_in = v(xdut.bin)
let vb_qp = v(xdut.bqp)
let vb_qn = v(xdut.bqn)
let coll_ip = v(xdut.cip)
let coll_in = v(xdut.cin)
let coll_qp = v(xdut.cqp)
let coll_qn = v(xdut.cqn)
let vce_ip = v(xdut.cip) - v(xdut.cei)
let vce_in = v(xdut.cin) - v(xdut.cei)
let vce_qp = v(xdut.cqp) - v(xdut.ceq)
let vce_qn = v(xdut.cqn) - v(xdut.ceq)
let vce_replica_i = v(xdut.vtaili) - v(xdut.xbias.erepi)
let vce_replica_q = v(xdut.vtailq) - v(xdut.xbias.erepq)
let vce_shift_i = v(xdut.xbias.bshifti) - v(xdut.xbias.cmi)
let vce_shift_q = v(xdut.xbias.bshiftq) - v(xdut.xbias.cmq)
let vbc_ip = v(xdut.bip) - v(xdut.cip)
let vbc_in = v(xdut.bin) - v(xdut.cin)
let vbc_qp = v(xdut.bqp) - v(xdut.cqp)
let vbc_qn = v(xdut.bqn) - v(xdut.cqn)
let tailvds_i = v(xdut.tdi)
let tailvds_q = v(xdut.tdq)
let tailid_i = @n.xdut.xbufi.xtail.nsg13_lv_nmos[ids]
let tailid_q = @n.xdut.xbufq.xtail.nsg13_lv_nmos[ids]
let if_i = v(ifip) - v(ifin)
let if_q = v(ifqp) - v(ifqn)
wrdata quadrature.txt rf_port gate_i gate_q gsingle_ip gsingle_in gsingle_qp gsingle_qn vb_ip vb_in vb_qp vb_qn coll_ip coll_in coll_qp coll_qn vce_ip vce_in vce_qp vce_qn vce_replica_i vce_replica_q vce_shift_i vce_shift_q vbc_ip vbc_in vbc_qp vbc_qn tailvds_i tailvds_q tailid_i tailid_q if_i if_q
echo "flo $&flo" > quadrature_params.txt
echo "tstart $&tstart" >> quadrature_params.txt
echo "periods $&periods" >> quadrature_params.txt
echo "lo_dbm $&lo_dbm" >> quadrature_params.txt
echo "rsource $&rsource" >> quadrature_params.txt
rusage everything
.endc
.end
