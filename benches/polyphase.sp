hohlweg-mixer polyphase quadrature on the core alone, loaded by both lo buffers
.param hl=1 flo=24e9
.param lo_dbm={hl ? 6 : 0} rsource=50
.param delta={hl ? 0.15 : 0.1}
.param vch=0.3 vgate={hl ? 0.8 : 0.7}
.param tstart=1.5n periods=24 tstop={tstart+periods/flo}
.param vlo={sqrt(8*rsource*1e-3*pwr(10,lo_dbm/10))}
.csparam flo={flo}
.csparam tstart={tstart}
.csparam periods={periods}
.options reltol=1e-4 method=gear

.include ../cells/balun.spice
.include ../cells/lo_buffer.spice

xdut lop lon vbb bip bin bqp bqn cip cin cqp cqn vch vch vch vch vch vch vgm vgx 0 core
xbufi bip bin cip cin cei tdi vtail buffers 0 lo_buffer
xbufq bqp bqn cqp cqn ceq tdq vtail buffers 0 lo_buffer

* lo through its 50 ohm source and the balun, as in the mixer
vlo lo_source 0 sin(0 {vlo} {flo})
rlo lo_source lo {rsource}
xlobalun lo lop lon vbb 0 lo_balun

* bias at its typical values, since the gate and channel levels only move the collector load
vsupply vdd 0 {vdd}
vbias vbb 0 {vdd-delta}
vchannel vch 0 {vch}
vmain vgm 0 {vgate}
vextra vgx 0 {hl*vgate}

* tails servoed to a mean of 4.5 ma each, as bias_gen does, within about
* 1 ns. The nodeset and the 1 gohm leak keep the operating point away
* from a gate voltage with no physical meaning.
vsense vdd buffers 0
btail 0 vtail i=20m*(9m-i(vsense))
ctail vtail 0 20f
rtail vtail 0 1g
.nodeset v(vtail)=0.75

.tran 0.5p {tstop} 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bip) v(bin) v(bqp) v(bqn) i(vsense)
run
let base_i = v(bip) - v(bin)
let base_q = v(bqp) - v(bqn)
let supply_a = i(vsense)
wrdata polyphase.txt base_i base_q supply_a
echo "flo $&flo" > polyphase_params.txt
echo "tstart $&tstart" >> polyphase_params.txt
echo "periods $&periods" >> polyphase_params.txt
rusage everything
.endc
.end
