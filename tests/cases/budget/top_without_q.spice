.subckt hohlweg_mixer rf lo ifip ifin ifqp ifqn ibias hl vdd vss
xcore lop lon vbb bip bin bqp bqn cip cin cqp cqn rfp rfn ifip ifin ifqp ifqn vgm vgx vss core
xbufi bip bin cip cin cei vtaili vdd vss lo_buffer
xbias ibias hl vch vgm vgx vbb vtaili vtailq vtaili vtailq cei ceq vdd vss bias_gen
.ends hohlweg_mixer
