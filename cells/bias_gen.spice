.subckt bias_gen ibias hl vch vgm vgx vbb vtaili vtailq vrgi vrgq tdi tdq vdd vss

* reference mirror
* stacked pairs (long bottom, wide top) hold the mirror ratio over the 0.45 to 0.85 V drain swing.
* gate areas are kept small because the ibias and pref lines must settle within a few ns of power-up.
xnref ibias ibias nref vss sg13_lv_nmos w=40u l=0.25u ng=10
xnrefb nref ibias vss vss sg13_lv_nmos w=5u l=1u ng=10 ; 10 uA per finger pair
xnpref pref ibias npref vss sg13_lv_nmos w=40u l=0.25u ng=10 ; 100 uA into pref
xnprefb npref ibias vss vss sg13_lv_nmos w=5u l=1u ng=10
xppref pref pref vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 ; 12.5 uA per finger
* the operating-point search starts ibias at a diode voltage. from zero its first
* newton step can throw the hbt self-heating into nan, after which every fallback fails.
.nodeset v(ibias)=0.6

* range select
xpinv hlb hl vdd vdd sg13_lv_pmos w=1u l=0.13u
xninv hlb hl vss vss sg13_lv_nmos w=0.5u l=0.13u

* vbb drop from vdd
* the buffer base currents (12 to 22 uA at tt) also flow in rbb, so the sinks are sized below 0.1 V on their own
xrbb vdd vbb vss rppd w=2u l=5.6u b=0
xnbb vbb ibias nbb vss sg13_lv_nmos w=36u l=0.25u ng=9
xnbbb nbb ibias vss vss sg13_lv_nmos w=4.5u l=1u ng=9
xnbbh bbh ibias nbbh vss sg13_lv_nmos w=20u l=0.25u ng=5
xnbbhb nbbh ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=5
xsbbh vbb hl bbh vss sg13_lv_nmos w=2u l=0.13u
xcbb vdd vbb cap_cmim w=30u l=30u

* switch replica and ladder
* the ladder runs at 1 mA because it alone charges the extra gates (about 1.5 pC) when hl rises,
* and 100 uA took 28 ns to settle against the 20 ns allowed
xpladder taph pref vdd vdd sg13_lv_pmos w=640u l=0.5u ng=80 ; ten times pref
xrladder taph tapl vss rppd w=20u l=7.6u b=0
xnrep tapl tapl vch vss sg13_lv_nmos w=1300u l=0.13u ng=200 ; 0.1 uA per square at 1 mA
xrch vch vss vss rppd w=20u l=22.7u b=0
xcch vch vss cap_cmim w=15u l=15u

* gate-line select
xnsha taph hl vgm vss sg13_lv_nmos w=2u l=0.13u
xpsha taph hlb vgm vdd sg13_lv_pmos w=8u l=0.13u
xnslo tapl hlb vgm vss sg13_lv_nmos w=2u l=0.13u
xpslo tapl hl vgm vdd sg13_lv_pmos w=8u l=0.13u
xnsx taph hl vgx vss sg13_lv_nmos w=2u l=0.13u
xpsx taph hlb vgx vdd sg13_lv_pmos w=8u l=0.13u
xnoff vgx hlb vss vss sg13_lv_nmos w=2u l=0.13u
xcgm vgm vss cap_cmim w=15u l=15u
xcgx vgx vss cap_cmim w=15u l=15u

* tail-drain sense, one per buffer
* each buffer gets its own loop because the i and q common emitters differ by
* up to 16 mV with the lo on, which a shared gate line turns into a 6 % tail split.
* the sense sits below the tail filter, so the replica's drain follows the tail's own drain
xrsi tdi cmi vss rppd w=16u l=2u b=0
xccmi cmi vss cap_cmim w=14u l=14u
xrsq tdq cmq vss rppd w=16u l=2u b=0
xccmq cmq vss cap_cmim w=14u l=14u

* emitter level shift
* qrep runs at 1.3 times the emitter density of qshift, which takes back the
* drop of the 200 uA shift current in the sense resistor. The shift current charges
* the replica's base when the common emitter rises at the lo start: at 50 uA the
* tail at slow_cold was still 1.3 % off its final value 0.7 ns after the start
xpshifti bshifti pref vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16 ; 200 uA
xqshifti bshifti bshifti cmi vss npn13G2 Nx=4

xpshiftq bshiftq pref vdd vdd sg13_lv_pmos w=128u l=0.5u ng=16
xqshiftq bshiftq bshiftq cmq vss npn13G2 Nx=4

* tail replica loops
* the tail sources are cascoded, so the mirror ratio holds over the 0.3 to 0.8 V
* that the gate lines see, and rtcas leaves 0.13 to 0.15 V across each source device
* (0.128 V at slow_hot, 0.145 V at tt, operating points of the quadrature deck with the lo off).
* ccas and cptail hold the source and cascode gates against the gate-line step at
* the lo start, which would otherwise come back through cgd as a slow tail drift.
* the gate lines fall 85 mV at the lo start at slow_cold, and their kick through the
* cascodes' cgd on tcas comes back with the time constant of rtcas and the reference's
* 1/gm on ccas. at 100 uA the tails were still falling 6 ns after the start and took
* the ibias step with them, so the reference runs at 200 uA with half the rtcas; ccas
* at 35 um takes the kick down (tail drift at slow_cold -0.87 % against -0.99 % at
* 25 um) and still lets the step settle (12.4 ns; 50 um did not settle in the run)
xntref tcas ibias ntref vss sg13_lv_nmos w=80u l=0.25u ng=20 ; 200 uA
xntrefb ntref ibias vss vss sg13_lv_nmos w=10u l=1u ng=20
xrtcas tref tcas vss rppd w=2u l=5.5u b=0 ; 0.75 kohm
xccas vdd tcas cap_cmim w=35u l=35u ; 1.8 pF
xptref tsrc tref vdd vdd sg13_lv_pmos w=45.2u l=0.18u ng=16 ; 4.51 to 1 centres the tails over the corners; same length as the sources
xptrefc tref tcas tsrc vdd sg13_lv_pmos w=45.2u l=0.18u ng=16

* the tail source gates lag tref, so the replica path is up before vtail can
* rise and the tails never run away at power-up
xrptail tref ptail vss rppd w=1u l=6u b=0
xcptail vdd ptail cap_cmim w=15u l=15u
* each replica runs at a fifth of its tail (0.9 mA): in triode at slow_cold the loop's speed is the replica's
* w/l over the tail's gate area, and a tenth left the tail 1.3 % off its final value 0.7 ns after the lo starts.
* the sources are 0.18 um so twice the current keeps the gate area, and with it the ibias step settling, of 0.25 um at 0.45 mA
xptaili si ptail vdd vdd sg13_lv_pmos w=204u l=0.18u ng=51 ; 0.9 mA
xpcasi vtaili tcas si vdd sg13_lv_pmos w=204u l=0.18u ng=51
xqrepi vtaili bshifti erepi vss npn13G2 Nx=14 ; 1.3 times the emitter density of qshift
xnrepi erepi vrgi vss vss sg13_lv_nmos w=24u l=0.26u ng=6 ; fifth of a tail, its length and finger width
xptailq sq ptail vdd vdd sg13_lv_pmos w=204u l=0.18u ng=51
xpcasq vtailq tcas sq vdd sg13_lv_pmos w=204u l=0.18u ng=51
xqrepq vtailq bshiftq erepq vss npn13G2 Nx=14
xnrepq erepq vrgq vss vss sg13_lv_nmos w=24u l=0.26u ng=6
cw_vtaili vtaili vss 5f
cw_erepi erepi vss 2f
cw_vtailq vtailq vss 5f
cw_erepq erepq vss 2f

.ends bias_gen
