* double-balanced switch ring, gates ac-coupled and biased near threshold

.subckt switch_quad rfp rfn ifp ifn lop lon vgm vgx vss g1m g3m

* top plates face the gates, so the bottom-plate parasitic of each cap_cmim loads the driven lo line

* rfp to ifp, lop
xm1 rfp g1m ifp vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 87 ohm at 0.45 v overdrive, 43 ohm with its extra device
xx1 rfp g1x ifp vss sg13_lv_nmos w=16u l=0.13u ng=8
xc1m g1m lop cap_cmim w=10u l=10u ; 152 ff, 6.6x the mean gate load of 23 ff
xc1x g1x lop cap_cmim w=10u l=10u
xr1m g1m vgm vss rppd w=0.5u l=20u ; 10 kohm, 1.9 ns with the gate node
xr1x g1x vgx vss rppd w=0.5u l=20u

* rfn to ifn, lop
xm2 rfn g2m ifn vss sg13_lv_nmos w=16u l=0.13u ng=8
xx2 rfn g2x ifn vss sg13_lv_nmos w=16u l=0.13u ng=8
xc2m g2m lop cap_cmim w=10u l=10u
xc2x g2x lop cap_cmim w=10u l=10u
xr2m g2m vgm vss rppd w=0.5u l=20u
xr2x g2x vgx vss rppd w=0.5u l=20u

* rfp to ifn, lon
xm3 rfp g3m ifn vss sg13_lv_nmos w=16u l=0.13u ng=8
xx3 rfp g3x ifn vss sg13_lv_nmos w=16u l=0.13u ng=8
xc3m g3m lon cap_cmim w=10u l=10u
xc3x g3x lon cap_cmim w=10u l=10u
xr3m g3m vgm vss rppd w=0.5u l=20u
xr3x g3x vgx vss rppd w=0.5u l=20u

* rfn to ifp, lon
xm4 rfn g4m ifp vss sg13_lv_nmos w=16u l=0.13u ng=8
xx4 rfn g4x ifp vss sg13_lv_nmos w=16u l=0.13u ng=8
xc4m g4m lon cap_cmim w=10u l=10u
xc4x g4x lon cap_cmim w=10u l=10u
xr4m g4m vgm vss rppd w=0.5u l=20u
xr4x g4x vgx vss rppd w=0.5u l=20u

.ends switch_quad
