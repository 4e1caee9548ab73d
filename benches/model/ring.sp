hohlweg-mixer model: rf balun and if loads around the verilog-a rings
.param rsource=50 flo=24e9
.param f1=24.24e9 f2=24.28e9 rf_dbm=-20 tones=1
.param tstart=1n window={1/(f1-flo)}
.param vrf={sqrt(8*rsource*1e-3*pwr(10,rf_dbm/10))}
.csparam flo={flo}
.csparam f1={f1}
.csparam f2={f2}
.csparam tstart={tstart}
.csparam window={window}
.options reltol=1e-4 method=gear
* the third-order products sit 60 to 80 dB below the if, so the model runs with tight tolerances
.options reltol=1e-6 vntol=1e-10 abstol=1e-16

* rf path as in the mixer, the centre tap held at the measured channel voltage
vrf1 rf_one 0 sin(0 {vrf} {f1})
vrf2 rf_source rf_one sin(0 {vrf*(tones-1)} {f2})
rrf rf_source rf {rsource}
xrfbalun rf rfp rfn vch 0 rf_balun
vch vch 0 @VCH@
cw_rfp rfp 0 4f
cw_rfn rfn 0 4f

.model ring_i hohlweg_ring @RING_I@
.model ring_q hohlweg_ring @RING_Q@
nquadi rfp rfn ifip ifin ring_i
nquadq rfp rfn ifqp ifqn ring_q

rifi ifip ifin 2k
cifip ifip 0 200f
cifin ifin 0 200f
rifq ifqp ifqn 2k
cifqp ifqp 0 200f
cifqn ifqn 0 200f

.tran 0.5p {tstart+window} 0 1p

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf_source) v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
run
let rf_source = v(rf_source)
let rf_switch = v(rfp) - v(rfn)
let if_i = v(ifip) - v(ifin)
let if_q = v(ifqp) - v(ifqn)
wrdata ring.txt rf_source rf_switch if_i if_q
rusage everything
.endc
.end
