hohlweg-mixer model block run: lo phasors and bias at the switch gates, rf source terminated
.param hl=1 lo_dbm=6 flo=24e9 rsource=50
.param tstart=1n periods=24 tstop={tstart+periods/flo}
.param vlo={sqrt(8*rsource*1e-3*pwr(10,lo_dbm/10))}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam periods={periods}
* step cap, method and reltol as in the conversion and quadrature benches, which hold the same circuit and drive
.param tmax=1.3p
.options reltol=1e-3 method=trap trtol=10

xdut rf lo ifip ifin ifqp ifqn ibias hl vdd 0 hohlweg_mixer

vsupply vdd 0 {vdd}
iref 0 ibias 100u
vhl hl 0 {hl*vdd}

vlo lo_source 0 sin(0 {vlo} {flo})
rlo lo_source lo {rsource}
rrf rf 0 {rsource}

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
save v(xdut.xcore.gi1m) v(xdut.xcore.gi3m) v(xdut.xcore.gq1m) v(xdut.xcore.gq3m)
+ v(xdut.vgm) v(xdut.vgx) v(xdut.vch)
run
let gate_ip = v(xdut.xcore.gi1m)
let gate_in = v(xdut.xcore.gi3m)
let gate_qp = v(xdut.xcore.gq1m)
let gate_qn = v(xdut.xcore.gq3m)
let vgm = v(xdut.vgm)
let vgx = v(xdut.vgx)
let vch = v(xdut.vch)
wrdata gates.txt gate_ip gate_in gate_qp gate_qn vgm vgx vch
echo "flo $&flo" > gates_params.txt
echo "tstart $&tstart" >> gates_params.txt
echo "periods $&periods" >> gates_params.txt
rusage everything
.endc
.end
