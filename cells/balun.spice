* lumped baluns, k = 0.8 between every pair of windings, q = 12 at 24 ghz by series loss

.subckt rf_balun rf rfp rfn ct vss
* sized for r = 0.85 into both quads with the port near 38 ohm, so the winding loss rather than a mismatch keeps the switch swing down
lpri rf np 900p
rpri np vss 11.3
lsa rfp nsa 300p
rsa nsa ct 3.77
lsb ct nsb 300p
rsb nsb rfn 3.77
kpa lpri lsa 0.8
kpb lpri lsb 0.8
kab lsa lsb 0.8

* tuning
xcpri rf vss cap_cmim w=10u l=10u
xcsec rfp rfn cap_cmim w=10u l=10u
.ends rf_balun

.subckt lo_balun lo lop lon ct vss

* windings, about 1:1 from the primary to the whole secondary
lpri lo1 np 350p
rpri np vss 4.40
lsa lop nsa 100p
rsa nsa ct 1.26
lsb ct nsb 100p
rsb nsb lon 1.26
kpa lpri lsa 0.8
kpb lpri lsb 0.8
kab lsa lsb 0.8

* series tuning, cancels the leakage inductance for a 50 ohm match
xcser lo lo1 cap_cmim w=16.3u l=16.3u   ; 400 ff

.ends lo_balun
