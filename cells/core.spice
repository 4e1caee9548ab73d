* drawn core: quadrature filter and both rings with their coupling capacitors and gate resistors

.include polyphase.spice
.include switch_quad.spice

.subckt core lop lon vbb bip bin bqp bqn cip cin cqp cqn rfp rfn ifip ifin ifqp ifqn vgm vgx vss
xpoly lop lon bip bin bqp bqn vbb vss polyphase
xquadi rfp rfn ifip ifin cip cin vgm vgx vss gi1m gi3m switch_quad
xquadq rfp rfn ifqp ifqn cqp cqn vgm vgx vss gq1m gq3m switch_quad
.ends core
