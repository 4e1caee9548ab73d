hohlweg-mixer tail replica loop, opened on the tail gate line
.param hl=1
.options reltol=1e-4 method=gear

xbias ibias hl vch vgm vgx vbb vtail gate cei ceq vdd 0 bias_gen
xbufi vbb vbb cip cin cei gate vdd 0 lo_buffer
xbufq vbb vbb cqp cqn ceq gate vdd 0 lo_buffer

* the break takes the tail gates off the driver, so a second pair of buffers restores its load;
* their bases hang on a copy of vbb, so their base current opens no second loop through the vbb drop
xloadi lbb lbb lip lin lei vtail vdd 0 lo_buffer
xloadq lbb lbb lqp lqn leq vtail vdd 0 lo_buffer
ecopy lbb 0 vbb 0 1

* supply, reference current and range pin
vsupply vdd 0 {vdd}
iref 0 ibias 100u
vhl hl 0 {hl*vdd}

* loop break: the inductor carries the dc, the capacitor brings in the test signal
lbreak vtail gate 1k
cinject gate inject 1
vinject inject 0 dc 0 ac 1

.ac dec 40 1k 100g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vtail) v(gate)
run
let loop = -v(vtail) / v(gate)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stability.txt loop_re loop_im
rusage everything
.endc
.end
