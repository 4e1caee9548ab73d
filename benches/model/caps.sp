hohlweg-mixer model block run: rf and if node capacitance of the core over one lo cycle at the gates
.param vch=0.3 vgate_main=0.8 vgate_extra=0.8 amplitude=0.35 angle=0 fmeasure=24e9
.param ac_rf=1 ac_if=0
.csparam fmeasure={fmeasure}
.options reltol=1e-4 method=gear

xcore lo lo vbb lo lo lo lo cip cin cqp cqn rfp rfn ifip ifin ifqp ifqn vgm vgx 0 core

vlines lo 0 1.0
vbias vbb 0 1.0
vcip cip 0 {vdd}
vcin cin 0 {vdd}
vcqp cqp 0 {vdd}
vcqn cqn 0 {vdd}

* every gate at one phase of its lo swing; the two lo phases of a ring share each rf and if node, so the
* mean over a whole cycle of the tied gates is the mean that each node sees
vgm vgm 0 {vgate_main+amplitude*cos(angle*3.14159265358979/180)}
vgx vgx 0 {vgate_extra+amplitude*cos(angle*3.14159265358979/180)}

* one node driven at a time, every other node held at ac ground
* the currents into the held rfn and if plus nodes are recorded too, because a capacitance across the rf pair counts
* twice in differential drive and the rf to if capacitance of a switch moves with its gate
vrfp rfp 0 dc {vch} ac {ac_rf}
vrfn rfn 0 {vch}
vifip ifip 0 dc {vch} ac {ac_if}
vifin ifin 0 {vch}
vifqp ifqp 0 {vch}
vifqn ifqn 0 {vch}

.ac lin 1 {fmeasure} {fmeasure}

.control
set num_threads=1
echo "fmeasure $&fmeasure" > caps_params.txt
foreach angle 0 30 60 90 120 150 180 210 240 270 300 330
  alterparam angle = $angle
  alterparam ac_rf = 1
  alterparam ac_if = 0
  reset
  run
  let susceptance = imag(-i(vrfp))
  echo "rf_$angle $&susceptance" >> caps_params.txt
  let susceptance = imag(i(vrfn))
  echo "bridge_$angle $&susceptance" >> caps_params.txt
  let susceptance = (imag(i(vifip)) + imag(i(vifqp))) / 2
  echo "cross_$angle $&susceptance" >> caps_params.txt
  destroy
  alterparam ac_rf = 0
  alterparam ac_if = 1
  reset
  run
  let susceptance = imag(-i(vifip))
  echo "if_$angle $&susceptance" >> caps_params.txt
  destroy
end
.endc
.end
