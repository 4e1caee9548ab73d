hohlweg-mixer conversion: gain, i/q imbalance, if quadrature and power
.param hl=1 lo_dbm=6
.param flo=24e9 frf=24.24e9 rf_dbm=-20 rsource=50
.param tstart=0.7n tstop={tstart+1/(frf-flo)}
.param vlo={sqrt(8*rsource*1e-3*pwr(10,lo_dbm/10))}
.param vrf={sqrt(8*rsource*1e-3*pwr(10,rf_dbm/10))}
.csparam flo={flo}
.csparam frf={frf}
.csparam tstart={tstart}
* trapezoidal integration at a 1.3 ps cap, 32 points a 24 GHz period. at slow_cold (high linearity) and
* slow_hot (low power), nominal, against a run at 0.25 ps with reltol 1e-5 it reads the conversion gain within
* 0.006 dB, the gain imbalance within 0.005 dB and the if phase within 0.04 deg; gear at 0.75 and 0.9 ps read the
* low-power gain 0.080 dB low, since gear damps the lo tanks at these steps, and took 1.4 to 1.7 times the
* newton iterations. the step stays at the cap, so trtol does not act.
.param tmax=1.3p
.options reltol=1e-3 method=trap trtol=10

.include ../cells/hohlweg_mixer.spice

xdut rf lo ifip ifin ifqp ifqn ibias hl vdd 0 hohlweg_mixer

* supply, reference current and range pin
vsupply vdd 0 {vdd}
iref 0 ibias 100u
vhl hl 0 {hl*vdd}

* lo and rf, each through its 50 ohm source
vlo lo_source 0 sin(0 {vlo} {flo})
rlo lo_source lo {rsource}
vrf rf_source 0 sin(0 {vrf} {frf})
rrf rf_source rf {rsource}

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
save v(rf_source) v(xdut.rfp) v(xdut.rfn) v(ifip) v(ifin) v(ifqp) v(ifqn) v(vdd) i(vsupply) @iref[current]
run
let rf_source = v(rf_source)
let rf_switch = v(xdut.rfp) - v(xdut.rfn)
let if_i = v(ifip) - v(ifin)
let if_q = v(ifqp) - v(ifqn)
let supply_w = v(vdd) * (-i(vsupply) + @iref[current])
wrdata conversion.txt rf_source rf_switch if_i if_q supply_w
echo "flo $&flo" > conversion_params.txt
echo "frf $&frf" >> conversion_params.txt
echo "tstart $&tstart" >> conversion_params.txt
rusage everything
.endc
.end
