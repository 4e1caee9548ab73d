* one-stage rc-cr polyphase filter, f0 = 1/(2 pi r c) = 24 ghz

.subckt polyphase inp inn ip in qp qn vbb vss

* cr branch, leading, to the i buffer
xcip inp ip cap_cmim w=12.1u l=12.1u   ; 221 ff
xcin inn in cap_cmim w=12.1u l=12.1u
xrip ip vbb vss rppd w=10u l=0.885u    ; 30 ohm, also feeds the base bias
xrin in vbb vss rppd w=10u l=0.885u

* rc branch, lagging, to the q buffer
xrqp inp qp vss rppd w=10u l=0.885u
xrqn inn qn vss rppd w=10u l=0.885u
xcqp qp vss cap_cmim w=12.1u l=12.1u
xcqn qn vss cap_cmim w=12.1u l=12.1u

.ends polyphase
