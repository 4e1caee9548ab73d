* top level, included by the testbenches

.subckt hohlweg_mixer rf lo ifip ifin ifqp ifqn ibias hl vdd vss
xrfbalun rf rfp rfn vch vss rf_balun
xlobalun lo lop lon vbb vss lo_balun
xcore lop lon vbb bip bin bqp bqn cip cin cqp cqn rfp rfn ifip ifin ifqp ifqn vgm vgx vss core
xbufi bip bin cip cin cei tdi vtaili vdd vss lo_buffer
xbufq bqp bqn cqp cqn ceq tdq vtailq vdd vss lo_buffer
* the replica gate joins its tail gate line here, where the stability bench opens the loop
xbias ibias hl vch vgm vgx vbb vtaili vtailq vtaili vtailq tdi tdq vdd vss bias_gen

* wiring between the core and the blocks around it
cw_rfp rfp vss 4f
cw_rfn rfn vss 4f
cw_bip bip vss 3f
cw_bin bin vss 3f
cw_bqp bqp vss 3f
cw_bqn bqn vss 3f
cw_cip cip vss 5f
cw_cin cin vss 5f
cw_cqp cqp vss 5f
cw_cqn cqn vss 5f
.ends hohlweg_mixer
