.subckt bias_gen ibias hl vch vgm vgx vbb vtail vrg cei ceq vdd vss

* reference mirror
* stacked pairs (long bottom, wide top) hold the mirror ratio over the 0.45 to 0.85 V drain swing.
* gate areas are kept small because the ibias and pref lines must settle within a few ns of power-up.
xnref ibias ibias nref vss sg13_lv_nmos w=40u l=0.25u ng=10
xnrefb nref ibias vss vss sg13_lv_nmos w=5u l=1u ng=10 ; 10 uA per finger pair
xnpref pref ibias npref vss sg13_lv_nmos w=40u l=0.25u ng=10 ; 100 uA into pref
xnprefb npref ibias vss vss sg13_lv_nmos w=5u l=1u ng=10
xppref pref pref vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8 ; 12.5 uA per finger

* range select
xpinv hlb hl vdd vdd sg13_lv_pmos w=1u l=0.13u
xninv hlb hl vss vss sg13_lv_nmos w=0.5u l=0.13u

* vbb drop from vdd
* the buffer base currents (12 to 22 uA at tt) also flow in rbb, so the sinks are sized below 0.1 V on their own
xrbb vdd vbb vss rppd w=2u l=7.1u b=0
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

* common-emitter sense
xrsi cei cm vss rppd w=2u l=3u b=0
xrsq ceq cm vss rppd w=2u l=3u b=0
xccm cm vss cap_cmim w=14u l=14u

* emitter level shift
* qshift runs at two thirds of the emitter density of qrep, which takes back the drop of its own 50 uA in the sense resistors
xpshift bshift pref vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4
xqshift bshift bshift cm vss npn13G2 Nx=1
xcshift bshift vss cap_cmim w=10u l=10u

* tail replica loop
* the tail source gate lags pref, so the replica path is up before vtail can rise and the tails never run away at power-up
xrptail pref ptail vss rppd w=0.5u l=6u b=0
xptail vtail ptail vdd vdd sg13_lv_pmos w=288u l=0.5u ng=36 ; 0.45 mA
xqrep vtail bshift erep vss npn13G2 Nx=6
xnrept erep vrg vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; tenth of a tail
* kept small because the tail gates already load this line, and the loop must settle within a few ns of the lo start
xctail vtail vss cap_cmim w=10u l=10u
cw_vtail vtail vss 5f
cw_erep erep vss 2f

.ends bias_gen
