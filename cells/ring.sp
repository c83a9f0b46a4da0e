
.subckt ring b0 b1 b2 rst a0 a1 a2 a3 a0b a1b a2b a3b vreg vss
* band-bit complements at vreg level: 0 when b = 1, vreg when b = 0 (gate of the PMOS leg switches)
Nbi0p b0n b0 vreg vreg pmos_slvt l=20n nfin=1 $ complement of b0: drives only 8 switch gates, 1 fin
Nbi0n b0n b0 vss vss nmos_slvt l=20n nfin=1 $ input at VDD level overdrives it; 1 fin
Nbi1p b1n b1 vreg vreg pmos_slvt l=20n nfin=1 $ complement of b1: drives only 8 switch gates, 1 fin
Nbi1n b1n b1 vss vss nmos_slvt l=20n nfin=1 $ input at VDD level overdrives it; 1 fin
Nbi2p b2n b2 vreg vreg pmos_slvt l=20n nfin=1 $ complement of b2: drives only 8 switch gates, 1 fin
Nbi2n b2n b2 vss vss nmos_slvt l=20n nfin=1 $ input at VDD level overdrives it; 1 fin
* ---- tap a0: main inverter from a3, latch from a0b, band legs
Na0_mp a0 a3 vreg vreg pmos_slvt l=20n nfin=2 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na0_mn a0 a3 vss vss nmos_slvt l=20n nfin=2 $ base pull-down, matched to the PMOS in current (gmid table)
Na0_lp a0 a0b vreg vreg pmos_slvt l=20n nfin=1 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na0_ln a0 a0b vss vss nmos_slvt l=20n nfin=1 $ latch pull-down, half the base
Na0_mp0 a0 a3 a0_p0 vreg pmos_slvt l=20n nfin=1 $ band leg b0: weight 1, binary
Na0_mn0 a0 a3 a0_n0 vss nmos_slvt l=20n nfin=1 $ band leg b0 pull-down, weight 1
Na0_sp0 a0_p0 b0n vreg vreg pmos_slvt l=20n nfin=2 $ switch of leg b0: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na0_sn0 a0_n0 b0 vss vss nmos_slvt l=20n nfin=1 $ switch of leg b0: gate at VDD, strong, as many fins as the legs
Na0_mp1 a0 a3 a0_p1 vreg pmos_slvt l=20n nfin=2 $ band leg b1: weight 2, binary
Na0_mn1 a0 a3 a0_n1 vss nmos_slvt l=20n nfin=2 $ band leg b1 pull-down, weight 2
Na0_lp1 a0 a0b a0_p1 vreg pmos_slvt l=20n nfin=1 $ latch leg b1: latch scales with the band
Na0_ln1 a0 a0b a0_n1 vss nmos_slvt l=20n nfin=1 $ latch leg b1 pull-down
Na0_sp1 a0_p1 b1n vreg vreg pmos_slvt l=20n nfin=4 $ switch of leg b1: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na0_sn1 a0_n1 b1 vss vss nmos_slvt l=20n nfin=2 $ switch of leg b1: gate at VDD, strong, as many fins as the legs
Na0_mp2 a0 a3 a0_p2 vreg pmos_slvt l=20n nfin=4 $ band leg b2: weight 4, binary
Na0_mn2 a0 a3 a0_n2 vss nmos_slvt l=20n nfin=4 $ band leg b2 pull-down, weight 4
Na0_lp2 a0 a0b a0_p2 vreg pmos_slvt l=20n nfin=2 $ latch leg b2: latch scales with the band
Na0_ln2 a0 a0b a0_n2 vss nmos_slvt l=20n nfin=2 $ latch leg b2 pull-down
Na0_sp2 a0_p2 b2n vreg vreg pmos_slvt l=20n nfin=8 $ switch of leg b2: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na0_sn2 a0_n2 b2 vss vss nmos_slvt l=20n nfin=4 $ switch of leg b2: gate at VDD, strong, as many fins as the legs
Na0_rd a0 rst vss vss nmos_slvt l=20n nfin=2 $ reset: pulls a0 low, gate at VDD beats band 7 at 0.5 V
Na0_ru vreg vss a0 vss nmos_slvt l=20n nfin=2 $ off copy of the a0b reset pull-up: same load on every tap
* ---- tap a1: main inverter from a0b, latch from a1b, band legs
Na1_mp a1 a0b vreg vreg pmos_slvt l=20n nfin=2 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na1_mn a1 a0b vss vss nmos_slvt l=20n nfin=2 $ base pull-down, matched to the PMOS in current (gmid table)
Na1_lp a1 a1b vreg vreg pmos_slvt l=20n nfin=1 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na1_ln a1 a1b vss vss nmos_slvt l=20n nfin=1 $ latch pull-down, half the base
Na1_mp0 a1 a0b a1_p0 vreg pmos_slvt l=20n nfin=1 $ band leg b0: weight 1, binary
Na1_mn0 a1 a0b a1_n0 vss nmos_slvt l=20n nfin=1 $ band leg b0 pull-down, weight 1
Na1_sp0 a1_p0 b0n vreg vreg pmos_slvt l=20n nfin=2 $ switch of leg b0: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na1_sn0 a1_n0 b0 vss vss nmos_slvt l=20n nfin=1 $ switch of leg b0: gate at VDD, strong, as many fins as the legs
Na1_mp1 a1 a0b a1_p1 vreg pmos_slvt l=20n nfin=2 $ band leg b1: weight 2, binary
Na1_mn1 a1 a0b a1_n1 vss nmos_slvt l=20n nfin=2 $ band leg b1 pull-down, weight 2
Na1_lp1 a1 a1b a1_p1 vreg pmos_slvt l=20n nfin=1 $ latch leg b1: latch scales with the band
Na1_ln1 a1 a1b a1_n1 vss nmos_slvt l=20n nfin=1 $ latch leg b1 pull-down
Na1_sp1 a1_p1 b1n vreg vreg pmos_slvt l=20n nfin=4 $ switch of leg b1: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na1_sn1 a1_n1 b1 vss vss nmos_slvt l=20n nfin=2 $ switch of leg b1: gate at VDD, strong, as many fins as the legs
Na1_mp2 a1 a0b a1_p2 vreg pmos_slvt l=20n nfin=4 $ band leg b2: weight 4, binary
Na1_mn2 a1 a0b a1_n2 vss nmos_slvt l=20n nfin=4 $ band leg b2 pull-down, weight 4
Na1_lp2 a1 a1b a1_p2 vreg pmos_slvt l=20n nfin=2 $ latch leg b2: latch scales with the band
Na1_ln2 a1 a1b a1_n2 vss nmos_slvt l=20n nfin=2 $ latch leg b2 pull-down
Na1_sp2 a1_p2 b2n vreg vreg pmos_slvt l=20n nfin=8 $ switch of leg b2: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na1_sn2 a1_n2 b2 vss vss nmos_slvt l=20n nfin=4 $ switch of leg b2: gate at VDD, strong, as many fins as the legs
Na1_rd a1 vss vss vss nmos_slvt l=20n nfin=2 $ off copy of the a0 reset pull-down: same load on every tap
Na1_ru vreg vss a1 vss nmos_slvt l=20n nfin=2 $ off copy of the a0b reset pull-up: same load on every tap
* ---- tap a2: main inverter from a1b, latch from a2b, band legs
Na2_mp a2 a1b vreg vreg pmos_slvt l=20n nfin=2 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na2_mn a2 a1b vss vss nmos_slvt l=20n nfin=2 $ base pull-down, matched to the PMOS in current (gmid table)
Na2_lp a2 a2b vreg vreg pmos_slvt l=20n nfin=1 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na2_ln a2 a2b vss vss nmos_slvt l=20n nfin=1 $ latch pull-down, half the base
Na2_mp0 a2 a1b a2_p0 vreg pmos_slvt l=20n nfin=1 $ band leg b0: weight 1, binary
Na2_mn0 a2 a1b a2_n0 vss nmos_slvt l=20n nfin=1 $ band leg b0 pull-down, weight 1
Na2_sp0 a2_p0 b0n vreg vreg pmos_slvt l=20n nfin=2 $ switch of leg b0: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na2_sn0 a2_n0 b0 vss vss nmos_slvt l=20n nfin=1 $ switch of leg b0: gate at VDD, strong, as many fins as the legs
Na2_mp1 a2 a1b a2_p1 vreg pmos_slvt l=20n nfin=2 $ band leg b1: weight 2, binary
Na2_mn1 a2 a1b a2_n1 vss nmos_slvt l=20n nfin=2 $ band leg b1 pull-down, weight 2
Na2_lp1 a2 a2b a2_p1 vreg pmos_slvt l=20n nfin=1 $ latch leg b1: latch scales with the band
Na2_ln1 a2 a2b a2_n1 vss nmos_slvt l=20n nfin=1 $ latch leg b1 pull-down
Na2_sp1 a2_p1 b1n vreg vreg pmos_slvt l=20n nfin=4 $ switch of leg b1: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na2_sn1 a2_n1 b1 vss vss nmos_slvt l=20n nfin=2 $ switch of leg b1: gate at VDD, strong, as many fins as the legs
Na2_mp2 a2 a1b a2_p2 vreg pmos_slvt l=20n nfin=4 $ band leg b2: weight 4, binary
Na2_mn2 a2 a1b a2_n2 vss nmos_slvt l=20n nfin=4 $ band leg b2 pull-down, weight 4
Na2_lp2 a2 a2b a2_p2 vreg pmos_slvt l=20n nfin=2 $ latch leg b2: latch scales with the band
Na2_ln2 a2 a2b a2_n2 vss nmos_slvt l=20n nfin=2 $ latch leg b2 pull-down
Na2_sp2 a2_p2 b2n vreg vreg pmos_slvt l=20n nfin=8 $ switch of leg b2: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na2_sn2 a2_n2 b2 vss vss nmos_slvt l=20n nfin=4 $ switch of leg b2: gate at VDD, strong, as many fins as the legs
Na2_rd a2 vss vss vss nmos_slvt l=20n nfin=2 $ off copy of the a0 reset pull-down: same load on every tap
Na2_ru vreg vss a2 vss nmos_slvt l=20n nfin=2 $ off copy of the a0b reset pull-up: same load on every tap
* ---- tap a3: main inverter from a2b, latch from a3b, band legs
Na3_mp a3 a2b vreg vreg pmos_slvt l=20n nfin=2 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na3_mn a3 a2b vss vss nmos_slvt l=20n nfin=2 $ base pull-down, matched to the PMOS in current (gmid table)
Na3_lp a3 a3b vreg vreg pmos_slvt l=20n nfin=1 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na3_ln a3 a3b vss vss nmos_slvt l=20n nfin=1 $ latch pull-down, half the base
Na3_mp0 a3 a2b a3_p0 vreg pmos_slvt l=20n nfin=1 $ band leg b0: weight 1, binary
Na3_mn0 a3 a2b a3_n0 vss nmos_slvt l=20n nfin=1 $ band leg b0 pull-down, weight 1
Na3_sp0 a3_p0 b0n vreg vreg pmos_slvt l=20n nfin=2 $ switch of leg b0: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na3_sn0 a3_n0 b0 vss vss nmos_slvt l=20n nfin=1 $ switch of leg b0: gate at VDD, strong, as many fins as the legs
Na3_mp1 a3 a2b a3_p1 vreg pmos_slvt l=20n nfin=2 $ band leg b1: weight 2, binary
Na3_mn1 a3 a2b a3_n1 vss nmos_slvt l=20n nfin=2 $ band leg b1 pull-down, weight 2
Na3_lp1 a3 a3b a3_p1 vreg pmos_slvt l=20n nfin=1 $ latch leg b1: latch scales with the band
Na3_ln1 a3 a3b a3_n1 vss nmos_slvt l=20n nfin=1 $ latch leg b1 pull-down
Na3_sp1 a3_p1 b1n vreg vreg pmos_slvt l=20n nfin=4 $ switch of leg b1: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na3_sn1 a3_n1 b1 vss vss nmos_slvt l=20n nfin=2 $ switch of leg b1: gate at VDD, strong, as many fins as the legs
Na3_mp2 a3 a2b a3_p2 vreg pmos_slvt l=20n nfin=4 $ band leg b2: weight 4, binary
Na3_mn2 a3 a2b a3_n2 vss nmos_slvt l=20n nfin=4 $ band leg b2 pull-down, weight 4
Na3_lp2 a3 a3b a3_p2 vreg pmos_slvt l=20n nfin=2 $ latch leg b2: latch scales with the band
Na3_ln2 a3 a3b a3_n2 vss nmos_slvt l=20n nfin=2 $ latch leg b2 pull-down
Na3_sp2 a3_p2 b2n vreg vreg pmos_slvt l=20n nfin=8 $ switch of leg b2: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na3_sn2 a3_n2 b2 vss vss nmos_slvt l=20n nfin=4 $ switch of leg b2: gate at VDD, strong, as many fins as the legs
Na3_rd a3 vss vss vss nmos_slvt l=20n nfin=2 $ off copy of the a0 reset pull-down: same load on every tap
Na3_ru vreg vss a3 vss nmos_slvt l=20n nfin=2 $ off copy of the a0b reset pull-up: same load on every tap
* ---- tap a0b: main inverter from a3b, latch from a0, band legs
Na0b_mp a0b a3b vreg vreg pmos_slvt l=20n nfin=2 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na0b_mn a0b a3b vss vss nmos_slvt l=20n nfin=2 $ base pull-down, matched to the PMOS in current (gmid table)
Na0b_lp a0b a0 vreg vreg pmos_slvt l=20n nfin=1 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na0b_ln a0b a0 vss vss nmos_slvt l=20n nfin=1 $ latch pull-down, half the base
Na0b_mp0 a0b a3b a0b_p0 vreg pmos_slvt l=20n nfin=1 $ band leg b0: weight 1, binary
Na0b_mn0 a0b a3b a0b_n0 vss nmos_slvt l=20n nfin=1 $ band leg b0 pull-down, weight 1
Na0b_sp0 a0b_p0 b0n vreg vreg pmos_slvt l=20n nfin=2 $ switch of leg b0: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na0b_sn0 a0b_n0 b0 vss vss nmos_slvt l=20n nfin=1 $ switch of leg b0: gate at VDD, strong, as many fins as the legs
Na0b_mp1 a0b a3b a0b_p1 vreg pmos_slvt l=20n nfin=2 $ band leg b1: weight 2, binary
Na0b_mn1 a0b a3b a0b_n1 vss nmos_slvt l=20n nfin=2 $ band leg b1 pull-down, weight 2
Na0b_lp1 a0b a0 a0b_p1 vreg pmos_slvt l=20n nfin=1 $ latch leg b1: latch scales with the band
Na0b_ln1 a0b a0 a0b_n1 vss nmos_slvt l=20n nfin=1 $ latch leg b1 pull-down
Na0b_sp1 a0b_p1 b1n vreg vreg pmos_slvt l=20n nfin=4 $ switch of leg b1: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na0b_sn1 a0b_n1 b1 vss vss nmos_slvt l=20n nfin=2 $ switch of leg b1: gate at VDD, strong, as many fins as the legs
Na0b_mp2 a0b a3b a0b_p2 vreg pmos_slvt l=20n nfin=4 $ band leg b2: weight 4, binary
Na0b_mn2 a0b a3b a0b_n2 vss nmos_slvt l=20n nfin=4 $ band leg b2 pull-down, weight 4
Na0b_lp2 a0b a0 a0b_p2 vreg pmos_slvt l=20n nfin=2 $ latch leg b2: latch scales with the band
Na0b_ln2 a0b a0 a0b_n2 vss nmos_slvt l=20n nfin=2 $ latch leg b2 pull-down
Na0b_sp2 a0b_p2 b2n vreg vreg pmos_slvt l=20n nfin=8 $ switch of leg b2: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na0b_sn2 a0b_n2 b2 vss vss nmos_slvt l=20n nfin=4 $ switch of leg b2: gate at VDD, strong, as many fins as the legs
Na0b_rd a0b vss vss vss nmos_slvt l=20n nfin=2 $ off copy of the a0 reset pull-down: same load on every tap
Na0b_ru vreg rst a0b vss nmos_slvt l=20n nfin=2 $ reset: pulls a0b toward vreg (NMOS, gate at VDD)
* ---- tap a1b: main inverter from a0, latch from a1, band legs
Na1b_mp a1b a0 vreg vreg pmos_slvt l=20n nfin=2 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na1b_mn a1b a0 vss vss nmos_slvt l=20n nfin=2 $ base pull-down, matched to the PMOS in current (gmid table)
Na1b_lp a1b a1 vreg vreg pmos_slvt l=20n nfin=1 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na1b_ln a1b a1 vss vss nmos_slvt l=20n nfin=1 $ latch pull-down, half the base
Na1b_mp0 a1b a0 a1b_p0 vreg pmos_slvt l=20n nfin=1 $ band leg b0: weight 1, binary
Na1b_mn0 a1b a0 a1b_n0 vss nmos_slvt l=20n nfin=1 $ band leg b0 pull-down, weight 1
Na1b_sp0 a1b_p0 b0n vreg vreg pmos_slvt l=20n nfin=2 $ switch of leg b0: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na1b_sn0 a1b_n0 b0 vss vss nmos_slvt l=20n nfin=1 $ switch of leg b0: gate at VDD, strong, as many fins as the legs
Na1b_mp1 a1b a0 a1b_p1 vreg pmos_slvt l=20n nfin=2 $ band leg b1: weight 2, binary
Na1b_mn1 a1b a0 a1b_n1 vss nmos_slvt l=20n nfin=2 $ band leg b1 pull-down, weight 2
Na1b_lp1 a1b a1 a1b_p1 vreg pmos_slvt l=20n nfin=1 $ latch leg b1: latch scales with the band
Na1b_ln1 a1b a1 a1b_n1 vss nmos_slvt l=20n nfin=1 $ latch leg b1 pull-down
Na1b_sp1 a1b_p1 b1n vreg vreg pmos_slvt l=20n nfin=4 $ switch of leg b1: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na1b_sn1 a1b_n1 b1 vss vss nmos_slvt l=20n nfin=2 $ switch of leg b1: gate at VDD, strong, as many fins as the legs
Na1b_mp2 a1b a0 a1b_p2 vreg pmos_slvt l=20n nfin=4 $ band leg b2: weight 4, binary
Na1b_mn2 a1b a0 a1b_n2 vss nmos_slvt l=20n nfin=4 $ band leg b2 pull-down, weight 4
Na1b_lp2 a1b a1 a1b_p2 vreg pmos_slvt l=20n nfin=2 $ latch leg b2: latch scales with the band
Na1b_ln2 a1b a1 a1b_n2 vss nmos_slvt l=20n nfin=2 $ latch leg b2 pull-down
Na1b_sp2 a1b_p2 b2n vreg vreg pmos_slvt l=20n nfin=8 $ switch of leg b2: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na1b_sn2 a1b_n2 b2 vss vss nmos_slvt l=20n nfin=4 $ switch of leg b2: gate at VDD, strong, as many fins as the legs
Na1b_rd a1b vss vss vss nmos_slvt l=20n nfin=2 $ off copy of the a0 reset pull-down: same load on every tap
Na1b_ru vreg vss a1b vss nmos_slvt l=20n nfin=2 $ off copy of the a0b reset pull-up: same load on every tap
* ---- tap a2b: main inverter from a1, latch from a2, band legs
Na2b_mp a2b a1 vreg vreg pmos_slvt l=20n nfin=2 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na2b_mn a2b a1 vss vss nmos_slvt l=20n nfin=2 $ base pull-down, matched to the PMOS in current (gmid table)
Na2b_lp a2b a2 vreg vreg pmos_slvt l=20n nfin=1 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na2b_ln a2b a2 vss vss nmos_slvt l=20n nfin=1 $ latch pull-down, half the base
Na2b_mp0 a2b a1 a2b_p0 vreg pmos_slvt l=20n nfin=1 $ band leg b0: weight 1, binary
Na2b_mn0 a2b a1 a2b_n0 vss nmos_slvt l=20n nfin=1 $ band leg b0 pull-down, weight 1
Na2b_sp0 a2b_p0 b0n vreg vreg pmos_slvt l=20n nfin=2 $ switch of leg b0: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na2b_sn0 a2b_n0 b0 vss vss nmos_slvt l=20n nfin=1 $ switch of leg b0: gate at VDD, strong, as many fins as the legs
Na2b_mp1 a2b a1 a2b_p1 vreg pmos_slvt l=20n nfin=2 $ band leg b1: weight 2, binary
Na2b_mn1 a2b a1 a2b_n1 vss nmos_slvt l=20n nfin=2 $ band leg b1 pull-down, weight 2
Na2b_lp1 a2b a2 a2b_p1 vreg pmos_slvt l=20n nfin=1 $ latch leg b1: latch scales with the band
Na2b_ln1 a2b a2 a2b_n1 vss nmos_slvt l=20n nfin=1 $ latch leg b1 pull-down
Na2b_sp1 a2b_p1 b1n vreg vreg pmos_slvt l=20n nfin=4 $ switch of leg b1: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na2b_sn1 a2b_n1 b1 vss vss nmos_slvt l=20n nfin=2 $ switch of leg b1: gate at VDD, strong, as many fins as the legs
Na2b_mp2 a2b a1 a2b_p2 vreg pmos_slvt l=20n nfin=4 $ band leg b2: weight 4, binary
Na2b_mn2 a2b a1 a2b_n2 vss nmos_slvt l=20n nfin=4 $ band leg b2 pull-down, weight 4
Na2b_lp2 a2b a2 a2b_p2 vreg pmos_slvt l=20n nfin=2 $ latch leg b2: latch scales with the band
Na2b_ln2 a2b a2 a2b_n2 vss nmos_slvt l=20n nfin=2 $ latch leg b2 pull-down
Na2b_sp2 a2b_p2 b2n vreg vreg pmos_slvt l=20n nfin=8 $ switch of leg b2: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na2b_sn2 a2b_n2 b2 vss vss nmos_slvt l=20n nfin=4 $ switch of leg b2: gate at VDD, strong, as many fins as the legs
Na2b_rd a2b vss vss vss nmos_slvt l=20n nfin=2 $ off copy of the a0 reset pull-down: same load on every tap
Na2b_ru vreg vss a2b vss nmos_slvt l=20n nfin=2 $ off copy of the a0b reset pull-up: same load on every tap
* ---- tap a3b: main inverter from a2, latch from a3, band legs
Na3b_mp a3b a2 vreg vreg pmos_slvt l=20n nfin=2 $ base pull-up, band 0 sets the low end: delay table at 0.20 V
Na3b_mn a3b a2 vss vss nmos_slvt l=20n nfin=2 $ base pull-down, matched to the PMOS in current (gmid table)
Na3b_lp a3b a3 vreg vreg pmos_slvt l=20n nfin=1 $ latch: half the base inverter keeps the pair apart and still lets it switch
Na3b_ln a3b a3 vss vss nmos_slvt l=20n nfin=1 $ latch pull-down, half the base
Na3b_mp0 a3b a2 a3b_p0 vreg pmos_slvt l=20n nfin=1 $ band leg b0: weight 1, binary
Na3b_mn0 a3b a2 a3b_n0 vss nmos_slvt l=20n nfin=1 $ band leg b0 pull-down, weight 1
Na3b_sp0 a3b_p0 b0n vreg vreg pmos_slvt l=20n nfin=2 $ switch of leg b0: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na3b_sn0 a3b_n0 b0 vss vss nmos_slvt l=20n nfin=1 $ switch of leg b0: gate at VDD, strong, as many fins as the legs
Na3b_mp1 a3b a2 a3b_p1 vreg pmos_slvt l=20n nfin=2 $ band leg b1: weight 2, binary
Na3b_mn1 a3b a2 a3b_n1 vss nmos_slvt l=20n nfin=2 $ band leg b1 pull-down, weight 2
Na3b_lp1 a3b a3 a3b_p1 vreg pmos_slvt l=20n nfin=1 $ latch leg b1: latch scales with the band
Na3b_ln1 a3b a3 a3b_n1 vss nmos_slvt l=20n nfin=1 $ latch leg b1 pull-down
Na3b_sp1 a3b_p1 b1n vreg vreg pmos_slvt l=20n nfin=4 $ switch of leg b1: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na3b_sn1 a3b_n1 b1 vss vss nmos_slvt l=20n nfin=2 $ switch of leg b1: gate at VDD, strong, as many fins as the legs
Na3b_mp2 a3b a2 a3b_p2 vreg pmos_slvt l=20n nfin=4 $ band leg b2: weight 4, binary
Na3b_mn2 a3b a2 a3b_n2 vss nmos_slvt l=20n nfin=4 $ band leg b2 pull-down, weight 4
Na3b_lp2 a3b a3 a3b_p2 vreg pmos_slvt l=20n nfin=2 $ latch leg b2: latch scales with the band
Na3b_ln2 a3b a3 a3b_n2 vss nmos_slvt l=20n nfin=2 $ latch leg b2 pull-down
Na3b_sp2 a3b_p2 b2n vreg vreg pmos_slvt l=20n nfin=8 $ switch of leg b2: gate at 0, |Vgs| = vreg like the leg, so twice its fins
Na3b_sn2 a3b_n2 b2 vss vss nmos_slvt l=20n nfin=4 $ switch of leg b2: gate at VDD, strong, as many fins as the legs
Na3b_rd a3b vss vss vss nmos_slvt l=20n nfin=2 $ off copy of the a0 reset pull-down: same load on every tap
Na3b_ru vreg vss a3b vss nmos_slvt l=20n nfin=2 $ off copy of the a0b reset pull-up: same load on every tap
* wire loads: taps, then the other ring nets
Cw_a0 a0 vss {ctap*wtap*cscale}
Cw_a1 a1 vss {ctap*wtap*cscale}
Cw_a2 a2 vss {ctap*wtap*cscale}
Cw_a3 a3 vss {ctap*wtap*cscale}
Cw_a0b a0b vss {ctap*wtap*cscale}
Cw_a1b a1b vss {ctap*wtap*cscale}
Cw_a2b a2b vss {ctap*wtap*cscale}
Cw_a3b a3b vss {ctap*wtap*cscale}
Cw_b0n b0n vss {cw*wring*cscale}
Cw_b1n b1n vss {cw*wring*cscale}
Cw_b2n b2n vss {cw*wring*cscale}
Cw_a0_p0 a0_p0 vss {cw*wring*cscale}
Cw_a0_n0 a0_n0 vss {cw*wring*cscale}
Cw_a0_p1 a0_p1 vss {cw*wring*cscale}
Cw_a0_n1 a0_n1 vss {cw*wring*cscale}
Cw_a0_p2 a0_p2 vss {cw*wring*cscale}
Cw_a0_n2 a0_n2 vss {cw*wring*cscale}
Cw_a1_p0 a1_p0 vss {cw*wring*cscale}
Cw_a1_n0 a1_n0 vss {cw*wring*cscale}
Cw_a1_p1 a1_p1 vss {cw*wring*cscale}
Cw_a1_n1 a1_n1 vss {cw*wring*cscale}
Cw_a1_p2 a1_p2 vss {cw*wring*cscale}
Cw_a1_n2 a1_n2 vss {cw*wring*cscale}
Cw_a2_p0 a2_p0 vss {cw*wring*cscale}
Cw_a2_n0 a2_n0 vss {cw*wring*cscale}
Cw_a2_p1 a2_p1 vss {cw*wring*cscale}
Cw_a2_n1 a2_n1 vss {cw*wring*cscale}
Cw_a2_p2 a2_p2 vss {cw*wring*cscale}
Cw_a2_n2 a2_n2 vss {cw*wring*cscale}
Cw_a3_p0 a3_p0 vss {cw*wring*cscale}
Cw_a3_n0 a3_n0 vss {cw*wring*cscale}
Cw_a3_p1 a3_p1 vss {cw*wring*cscale}
Cw_a3_n1 a3_n1 vss {cw*wring*cscale}
Cw_a3_p2 a3_p2 vss {cw*wring*cscale}
Cw_a3_n2 a3_n2 vss {cw*wring*cscale}
Cw_a0b_p0 a0b_p0 vss {cw*wring*cscale}
Cw_a0b_n0 a0b_n0 vss {cw*wring*cscale}
Cw_a0b_p1 a0b_p1 vss {cw*wring*cscale}
Cw_a0b_n1 a0b_n1 vss {cw*wring*cscale}
Cw_a0b_p2 a0b_p2 vss {cw*wring*cscale}
Cw_a0b_n2 a0b_n2 vss {cw*wring*cscale}
Cw_a1b_p0 a1b_p0 vss {cw*wring*cscale}
Cw_a1b_n0 a1b_n0 vss {cw*wring*cscale}
Cw_a1b_p1 a1b_p1 vss {cw*wring*cscale}
Cw_a1b_n1 a1b_n1 vss {cw*wring*cscale}
Cw_a1b_p2 a1b_p2 vss {cw*wring*cscale}
Cw_a1b_n2 a1b_n2 vss {cw*wring*cscale}
Cw_a2b_p0 a2b_p0 vss {cw*wring*cscale}
Cw_a2b_n0 a2b_n0 vss {cw*wring*cscale}
Cw_a2b_p1 a2b_p1 vss {cw*wring*cscale}
Cw_a2b_n1 a2b_n1 vss {cw*wring*cscale}
Cw_a2b_p2 a2b_p2 vss {cw*wring*cscale}
Cw_a2b_n2 a2b_n2 vss {cw*wring*cscale}
Cw_a3b_p0 a3b_p0 vss {cw*wring*cscale}
Cw_a3b_n0 a3b_n0 vss {cw*wring*cscale}
Cw_a3b_p1 a3b_p1 vss {cw*wring*cscale}
Cw_a3b_n1 a3b_n1 vss {cw*wring*cscale}
Cw_a3b_p2 a3b_p2 vss {cw*wring*cscale}
Cw_a3b_n2 a3b_n2 vss {cw*wring*cscale}
.ends ring
