* budget test netlist: two fingers a switch, two hbts a side

.subckt core lop lon vbb bip bin bqp bqn cip cin cqp cqn rfp rfn ifip ifin ifqp ifqn vgm vgx vss
X0 ifip gi1m rfp vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 rfp gi1m ifip vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 ifip xquadi_g1x rfp vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X3 rfp xquadi_g1x ifip vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X4 ifqp gq1m rfp vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X5 rfp gq1m ifqp vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X6 ifqp xquadq_g1x rfp vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X7 rfp xquadq_g1x ifqp vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X8 gi1m cip cap_cmim l=10u w=10u
X9 xquadi_g1x cip cap_cmim l=10u w=10u
X10 gq1m cqp cap_cmim l=10u w=10u
X11 xquadq_g1x cqp cap_cmim l=10u w=10u
X12 vgm gi1m vss rppd l=20u w=0.5u b=0
X13 xquadi_g1x vgx vss rppd l=20u w=0.5u b=0
X14 gq1m vgm vss rppd l=20u w=0.5u b=0
X15 vgx xquadq_g1x vss rppd l=20u w=0.5u b=0
X16 lop bip cap_cmim l=12.1u w=12.1u
X17 lon bin cap_cmim l=12.1u w=12.1u
X18 vbb bip vss rppd l=0.885u w=10u b=0
X19 vbb bin vss rppd l=0.885u w=10u b=0
X20 lop bqp vss rppd l=0.885u w=10u b=0
X21 lon bqn vss rppd l=0.885u w=10u b=0
X22 bqp vss cap_cmim l=12.1u w=12.1u
X23 bqn vss cap_cmim l=12.1u w=12.1u
C0 cip vss 1f
.ends core

.subckt lo_buffer bp bn cp cn ce vtail vdd vss
xqp1 cp bp ce vss npn13G2 nx=1
xqp2 cp bp ce vss npn13G2 nx=1
xqn1 cn bn ce vss npn13G2 nx=1
xqn2 cn bn ce vss npn13G2 nx=1
xtail ce vtail vss vss sg13_lv_nmos w=160u l=0.13u ng=40
xrp vdd cp vss rppd w=2u l=1.21u
xrn vdd cn vss rppd w=2u l=1.21u
.ends lo_buffer

.subckt bias_gen ibias hl vch vgm vgx vbb vtaili vtailq vrgi vrgq cei ceq vdd vss
xqshifti bshifti bshifti cmi vss npn13G2 Nx=1
xqshiftq bshiftq bshiftq cmq vss npn13G2 Nx=1
xptaili si ptail vdd vdd sg13_lv_pmos w=144u l=0.25u ng=36
xpcasi vtaili tcas si vdd sg13_lv_pmos w=144u l=0.25u ng=36
xqrepi vtaili bshifti erepi vss npn13G2 Nx=7
xnrepi erepi vrgi vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xptailq sq ptail vdd vdd sg13_lv_pmos w=144u l=0.25u ng=36
xpcasq vtailq tcas sq vdd sg13_lv_pmos w=144u l=0.25u ng=36
xqrepq vtailq bshiftq erepq vss npn13G2 Nx=7
xnrepq erepq vrgq vss vss sg13_lv_nmos w=16u l=0.13u ng=4
.ends bias_gen
