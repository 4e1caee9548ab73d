* lo buffer, one phase

.include inductor.spice

.subckt lo_buffer bp bn cp cn ce td vtail vdd vss

* pair
* each side is five separate Nx=1 devices. The kit draws the emitter area once per instance (10 %)
* whatever Nx, and a single Nx=5 device a side left 2.4 deg of i/q phase sigma at the gates. The phase
* that each instance's capacitance draw makes does not depend on the count, so a side's sum grows as
* its square root (design notes, I/Q balance budget). Five a side still leave vce_max and the tail's
* vds at slow_cold inside their rows.
xqp1 cp bp ce vss npn13G2 Nx=1
xqp2 cp bp ce vss npn13G2 Nx=1
xqp3 cp bp ce vss npn13G2 Nx=1
xqp4 cp bp ce vss npn13G2 Nx=1
xqp5 cp bp ce vss npn13G2 Nx=1
xqn1 cn bn ce vss npn13G2 Nx=1
xqn2 cn bn ce vss npn13G2 Nx=1
xqn3 cn bn ce vss npn13G2 Nx=1
xqn4 cn bn ce vss npn13G2 Nx=1
xqn5 cn bn ce vss npn13G2 Nx=1

* tail filter
* the pair's current at 2 flo into the common-emitter capacitance turns lo amplitude into phase
* (am-to-pm), with opposite signs at the passive corners. The inductor parts the common emitter from
* the tail drain, the level-shift sense and their capacitance; 60 pH is the least worst gate error over
* slow_cold and fast_hot, both ranges, 0 and +6 dBm, 23.5 GHz, in a sweep from 50 to 110 pH
xlt ce td tail_inductor

* tail
* 0.26 um at this width sits where the kit's reverse short-channel effect cancels its 2 nm length draw
* (0.0 to 0.4 % of current, against 1.5 to 2.5 % at 0.13 um)
xtail td vtail vss vss sg13_lv_nmos w=120u l=0.26u ng=30 ; 4 um fingers, as the replica's

* loads
* the inductor resonates with the extracted lo lines, the switch gates and the pair, with no
* added capacitor; the rppd sets rp near 135 ohm
xlp vdd cp load_inductor
xln vdd cn load_inductor
xrp vdd cp vss rppd w=2u l=1.1u ; 177 ohm at 27 C, for the collector window at slow_cold
xrn vdd cn vss rppd w=2u l=1.1u

.ends lo_buffer
