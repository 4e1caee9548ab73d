* lo buffer, one phase

.include inductor.spice

.subckt lo_buffer bp bn cp cn ce vtail vdd vss

* pair
* each side is ten separate Nx=1 devices. The kit draws the emitter area once per instance (10 %)
* whatever Nx, and a single Nx=5 device a side left 2.4 deg of i/q phase sigma at the gates.
xqp1 cp bp ce vss npn13G2 Nx=1
xqp2 cp bp ce vss npn13G2 Nx=1
xqp3 cp bp ce vss npn13G2 Nx=1
xqp4 cp bp ce vss npn13G2 Nx=1
xqp5 cp bp ce vss npn13G2 Nx=1
xqp6 cp bp ce vss npn13G2 Nx=1
xqp7 cp bp ce vss npn13G2 Nx=1
xqp8 cp bp ce vss npn13G2 Nx=1
xqp9 cp bp ce vss npn13G2 Nx=1
xqp10 cp bp ce vss npn13G2 Nx=1
xqn1 cn bn ce vss npn13G2 Nx=1
xqn2 cn bn ce vss npn13G2 Nx=1
xqn3 cn bn ce vss npn13G2 Nx=1
xqn4 cn bn ce vss npn13G2 Nx=1
xqn5 cn bn ce vss npn13G2 Nx=1
xqn6 cn bn ce vss npn13G2 Nx=1
xqn7 cn bn ce vss npn13G2 Nx=1
xqn8 cn bn ce vss npn13G2 Nx=1
xqn9 cn bn ce vss npn13G2 Nx=1
xqn10 cn bn ce vss npn13G2 Nx=1

* tail
* 0.26 um at this width sits where the kit's reverse short-channel effect cancels its 2 nm length draw
xtail ce vtail vss vss sg13_lv_nmos w=120u l=0.26u ng=30

* loads
* the inductor resonates with the extracted lo lines, the switch gates and the pair, with no
* added capacitor; the rppd sets rp near 140 ohm
xlp vdd cp load_inductor
xln vdd cn load_inductor
xrp vdd cp vss rppd w=2u l=1.21u ; 198 ohm
xrn vdd cn vss rppd w=2u l=1.21u

.ends lo_buffer
