hohlweg-mixer tail replica loop at its lo-on operating point, opened on the i gate line
.param hl=1
.param rise={hl > 0.5 ? 0.09 : 0.03}
.options reltol=1e-4 method=gear

xbias ibias hl vch vgm vgx vbb vtaili vtailq gatei vtailq tdi tdq vdd 0 bias_gen

* the lo lifts the mean of each common emitter; a dc offset on the bases puts it there
vrisei bi vbb {rise}
vriseq bq vbb {rise}
xbufi bi bi cip cin cei tdi gatei vdd 0 lo_buffer
xbufq bq bq cqp cqn ceq tdq vtailq vdd 0 lo_buffer

* the break takes the tail and replica gates off the driver, so copies restore its load;
* the copy buffer takes its bases from a copy of vbb, so its base current opens no second loop
xloadi lb lb lip lin lei ldi vtaili vdd 0 lo_buffer
vriseload lb lbb {rise}
ecopy lbb 0 vbb 0 1
* the replica nmos copy has the geometry of bias_gen's xnrepi, which a project test holds it to
xrgload ldi vtaili 0 0 sg13_lv_nmos w=24u l=0.26u ng=6

* supply, reference current and range pin
vsupply vdd 0 {vdd}
iref 0 ibias 100u
vhl hl 0 {hl*vdd}

* loop break: the inductor carries the dc, the capacitor brings in the test signal
lbreak vtaili gatei 1k
cinject gatei inject 1
vinject inject 0 dc 0 ac 1

.ac dec 40 1k 100g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtaili) v(gatei) v(cei) @n.xbufi.xtail.nsg13_lv_nmos[ids]
op
print v(cei) @n.xbufi.xtail.nsg13_lv_nmos[ids] v(vtaili)
run
let loop = -v(vtaili) / v(gatei)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stability.txt loop_re loop_im
rusage everything
.endc
.end
