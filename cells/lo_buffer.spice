* lo buffer, one phase

.include inductor.spice

.subckt lo_buffer bp bn cp cn ce vtail vdd vss

* pair
* Nx=5 keeps the base load light, so the input swing changes little more
* than the 6 db lo step between ranges. The emitters still run at 0.45 ma.
xqp cp bp ce vss npn13G2 Nx=5
xqn cn bn ce vss npn13G2 Nx=5

* tail
xtail ce vtail vss vss sg13_lv_nmos w=160u l=0.13u ng=40

* loads
* the inductor resonates with the extracted lo lines, the switch gates and the pair, with no
* added capacitor; the rppd sets rp near 140 ohm
xlp vdd cp load_inductor
xln vdd cn load_inductor
xrp vdd cp vss rppd w=2u l=1.21u ; 198 ohm
xrn vdd cn vss rppd w=2u l=1.21u

.ends lo_buffer
