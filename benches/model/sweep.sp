hohlweg-mixer model block run: single-tone compression sweep on transistors
.param hl=1 lo_dbm=6 rf_dbm=-20
.param flo=24e9 frf=24.24e9 rsource=50
.param tstart=1n tstop={tstart+1/(frf-flo)}
.param vlo={sqrt(8*rsource*1e-3*pwr(10,lo_dbm/10))}
.param vrf={sqrt(8*rsource*1e-3*pwr(10,rf_dbm/10))}
.csparam flo={flo}
.csparam frf={frf}
.csparam tstart={tstart}
* step cap, method and reltol as in the conversion and quadrature benches, which hold the same circuit and drive
.param tmax=1.3p
.options reltol=1e-3 method=trap trtol=10

xdut rf lo ifip ifin ifqp ifqn ibias hl vdd 0 hohlweg_mixer

vsupply vdd 0 {vdd}
iref 0 ibias 100u
vhl hl 0 {hl*vdd}

vlo lo_source 0 sin(0 {vlo} {flo})
rlo lo_source lo {rsource}
vrf rf_source 0 sin(0 {vrf} {frf})
rrf rf_source rf {rsource}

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
save v(rf_source) v(ifip) v(ifin) v(ifqp) v(ifqn)
echo "flo $&flo" > sweep_params.txt
echo "frf $&frf" >> sweep_params.txt
echo "tstart $&tstart" >> sweep_params.txt

* each level is a whole run from power-up, as in the conversion bench
foreach level @LEVELS@
  alterparam rf_dbm = $level
  reset
  run
  let rf_source = v(rf_source)
  let if_i = v(ifip) - v(ifin)
  let if_q = v(ifqp) - v(ifqn)
  wrdata sweep_{$level}.txt rf_source if_i if_q
  destroy
end
rusage everything
.endc
.end
