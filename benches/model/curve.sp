hohlweg-mixer model block run: switch conductance against gate voltage, core alone
.param vch=0.3 dv=1m
.csparam dv={dv}
.csparam vch={vch}
.options reltol=1e-4 method=gear

xcore lo lo vbb lo lo lo lo cip cin cqp cqn rfp rfn ifip ifin ifqp ifqn vgm vgx 0 core

* lo lines and buffer inputs held at dc, so each gate sits at its bias line
vlines lo 0 1.0
vbias vbb 0 1.0
vcip cip 0 {vdd}
vcin cin 0 {vdd}
vcqp cqp 0 {vdd}
vcqn cqn 0 {vdd}

* both rf sides at vch, each if plus side a small step above, the minus sides at vch
vrfp rfp 0 {vch}
vrfn rfn 0 {vch}
vifip ifip 0 {vch+dv}
vifin ifin 0 {vch}
vifqp ifqp 0 {vch+dv}
vifqn ifqn 0 {vch}

* extra devices held off, so the sweep reads the main devices alone
vgm vgm 0 0
vgx vgx 0 0

.dc vgm 0 1.6 0.01

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let gate = v(vgm)
let current_i = -i(vifip)
let current_q = -i(vifqp)
wrdata curve.txt gate current_i current_q
echo "dv $&dv" > curve_params.txt
echo "vch $&vch" >> curve_params.txt
.endc
.end
