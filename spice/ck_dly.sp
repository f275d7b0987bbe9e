.subckt ck_dly i ib ibd c0 c1 c2 c3 c4 c5 o ob vdd vss
* CODE DECODER
* c5..c2 thermometer-decoded into 15 segments of 4 LSB (stages 2 to 16), c1 on stage 17, c0 on stage 18.
Nic0p c0b c0 vdd vdd pmos_rvt l=20n nfin=1                     $ code buffers: complements for the discharge devices
Nic0n c0b c0 vss vss nmos_rvt l=20n nfin=1
Nic0rp t0 c0b vdd vdd pmos_rvt l=20n nfin=1
Nic0rn t0 c0b vss vss nmos_rvt l=20n nfin=1
Nic1p c1b c1 vdd vdd pmos_rvt l=20n nfin=1
Nic1n c1b c1 vss vss nmos_rvt l=20n nfin=1
Nic1rp t1x c1b vdd vdd pmos_rvt l=20n nfin=1
Nic1rn t1x c1b vss vss nmos_rvt l=20n nfin=1
Ngl1pa gl1_s c2 vdd vdd pmos_rvt l=20n nfin=1                  $ L1 = c2|c3
Ngl1pb l1b c3 gl1_s vdd pmos_rvt l=20n nfin=1
Ngl1na l1b c2 vss vss nmos_rvt l=20n nfin=1
Ngl1nb l1b c3 vss vss nmos_rvt l=20n nfin=1
Nil1p l1 l1b vdd vdd pmos_rvt l=20n nfin=1
Nil1n l1 l1b vss vss nmos_rvt l=20n nfin=1
Nil2p l2b c3 vdd vdd pmos_rvt l=20n nfin=1                     $ L2 = c3
Nil2n l2b c3 vss vss nmos_rvt l=20n nfin=1
Nil2rp l2 l2b vdd vdd pmos_rvt l=20n nfin=1
Nil2rn l2 l2b vss vss nmos_rvt l=20n nfin=1
Ngl3pa l3b c2 vdd vdd pmos_rvt l=20n nfin=1                    $ L3 = c2&c3
Ngl3pb l3b c3 vdd vdd pmos_rvt l=20n nfin=1
Ngl3na l3b c2 gl3_s vss nmos_rvt l=20n nfin=1
Ngl3nb gl3_s c3 vss vss nmos_rvt l=20n nfin=1
Nil3p l3 l3b vdd vdd pmos_rvt l=20n nfin=1
Nil3n l3 l3b vss vss nmos_rvt l=20n nfin=1
Ngh1pa gh1_s c4 vdd vdd pmos_rvt l=20n nfin=1                  $ H1 = c4|c5
Ngh1pb h1b c5 gh1_s vdd pmos_rvt l=20n nfin=1
Ngh1na h1b c4 vss vss nmos_rvt l=20n nfin=1
Ngh1nb h1b c5 vss vss nmos_rvt l=20n nfin=1
Nih1p h1 h1b vdd vdd pmos_rvt l=20n nfin=1
Nih1n h1 h1b vss vss nmos_rvt l=20n nfin=1
Nih2p h2b c5 vdd vdd pmos_rvt l=20n nfin=1                     $ H2 = c5
Nih2n h2b c5 vss vss nmos_rvt l=20n nfin=1
Nih2rp h2 h2b vdd vdd pmos_rvt l=20n nfin=1
Nih2rn h2 h2b vss vss nmos_rvt l=20n nfin=1
Ngh3pa h3b c4 vdd vdd pmos_rvt l=20n nfin=1                    $ H3 = c4&c5
Ngh3pb h3b c5 vdd vdd pmos_rvt l=20n nfin=1
Ngh3na h3b c4 gh3_s vss nmos_rvt l=20n nfin=1
Ngh3nb gh3_s c5 vss vss nmos_rvt l=20n nfin=1
Nih3p h3 h3b vdd vdd pmos_rvt l=20n nfin=1
Nih3n h3 h3b vss vss nmos_rvt l=20n nfin=1
Ngt1pa gt1_s h1 vdd vdd pmos_rvt l=20n nfin=1                  $ T1 = H1|L1
Ngt1pb tb1 l1 gt1_s vdd pmos_rvt l=20n nfin=1
Ngt1na tb1 h1 vss vss nmos_rvt l=20n nfin=1
Ngt1nb tb1 l1 vss vss nmos_rvt l=20n nfin=1
Nit1p t1 tb1 vdd vdd pmos_rvt l=20n nfin=1
Nit1n t1 tb1 vss vss nmos_rvt l=20n nfin=1
Ngt5pa gt5_u h1 vdd vdd pmos_rvt l=20n nfin=1                  $ T5 = H2|(H1&L1)
Ngt5pb gt5_u l1 vdd vdd pmos_rvt l=20n nfin=1
Ngt5pc tb5 h2 gt5_u vdd pmos_rvt l=20n nfin=1
Ngt5na tb5 h1 gt5_s vss nmos_rvt l=20n nfin=1
Ngt5nb gt5_s l1 vss vss nmos_rvt l=20n nfin=1
Ngt5nc tb5 h2 vss vss nmos_rvt l=20n nfin=1
Nit5p t5 tb5 vdd vdd pmos_rvt l=20n nfin=1
Nit5n t5 tb5 vss vss nmos_rvt l=20n nfin=1
Ngt9pa gt9_u h2 vdd vdd pmos_rvt l=20n nfin=1                  $ T9 = H3|(H2&L1)
Ngt9pb gt9_u l1 vdd vdd pmos_rvt l=20n nfin=1
Ngt9pc tb9 h3 gt9_u vdd pmos_rvt l=20n nfin=1
Ngt9na tb9 h2 gt9_s vss nmos_rvt l=20n nfin=1
Ngt9nb gt9_s l1 vss vss nmos_rvt l=20n nfin=1
Ngt9nc tb9 h3 vss vss nmos_rvt l=20n nfin=1
Nit9p t9 tb9 vdd vdd pmos_rvt l=20n nfin=1
Nit9n t9 tb9 vss vss nmos_rvt l=20n nfin=1
Ngt13pa tb13 h3 vdd vdd pmos_rvt l=20n nfin=1                  $ T13 = H3&L1
Ngt13pb tb13 l1 vdd vdd pmos_rvt l=20n nfin=1
Ngt13na tb13 h3 gt13_s vss nmos_rvt l=20n nfin=1
Ngt13nb gt13_s l1 vss vss nmos_rvt l=20n nfin=1
Nit13p t13 tb13 vdd vdd pmos_rvt l=20n nfin=1
Nit13n t13 tb13 vss vss nmos_rvt l=20n nfin=1
Ngt2pa gt2_s h1 vdd vdd pmos_rvt l=20n nfin=1                  $ T2 = H1|L2
Ngt2pb tb2 l2 gt2_s vdd pmos_rvt l=20n nfin=1
Ngt2na tb2 h1 vss vss nmos_rvt l=20n nfin=1
Ngt2nb tb2 l2 vss vss nmos_rvt l=20n nfin=1
Nit2p t2 tb2 vdd vdd pmos_rvt l=20n nfin=1
Nit2n t2 tb2 vss vss nmos_rvt l=20n nfin=1
Ngt6pa gt6_u h1 vdd vdd pmos_rvt l=20n nfin=1                  $ T6 = H2|(H1&L2)
Ngt6pb gt6_u l2 vdd vdd pmos_rvt l=20n nfin=1
Ngt6pc tb6 h2 gt6_u vdd pmos_rvt l=20n nfin=1
Ngt6na tb6 h1 gt6_s vss nmos_rvt l=20n nfin=1
Ngt6nb gt6_s l2 vss vss nmos_rvt l=20n nfin=1
Ngt6nc tb6 h2 vss vss nmos_rvt l=20n nfin=1
Nit6p t6 tb6 vdd vdd pmos_rvt l=20n nfin=1
Nit6n t6 tb6 vss vss nmos_rvt l=20n nfin=1
Ngt10pa gt10_u h2 vdd vdd pmos_rvt l=20n nfin=1                $ T10 = H3|(H2&L2)
Ngt10pb gt10_u l2 vdd vdd pmos_rvt l=20n nfin=1
Ngt10pc tb10 h3 gt10_u vdd pmos_rvt l=20n nfin=1
Ngt10na tb10 h2 gt10_s vss nmos_rvt l=20n nfin=1
Ngt10nb gt10_s l2 vss vss nmos_rvt l=20n nfin=1
Ngt10nc tb10 h3 vss vss nmos_rvt l=20n nfin=1
Nit10p t10 tb10 vdd vdd pmos_rvt l=20n nfin=1
Nit10n t10 tb10 vss vss nmos_rvt l=20n nfin=1
Ngt14pa tb14 h3 vdd vdd pmos_rvt l=20n nfin=1                  $ T14 = H3&L2
Ngt14pb tb14 l2 vdd vdd pmos_rvt l=20n nfin=1
Ngt14na tb14 h3 gt14_s vss nmos_rvt l=20n nfin=1
Ngt14nb gt14_s l2 vss vss nmos_rvt l=20n nfin=1
Nit14p t14 tb14 vdd vdd pmos_rvt l=20n nfin=1
Nit14n t14 tb14 vss vss nmos_rvt l=20n nfin=1
Ngt3pa gt3_s h1 vdd vdd pmos_rvt l=20n nfin=1                  $ T3 = H1|L3
Ngt3pb tb3 l3 gt3_s vdd pmos_rvt l=20n nfin=1
Ngt3na tb3 h1 vss vss nmos_rvt l=20n nfin=1
Ngt3nb tb3 l3 vss vss nmos_rvt l=20n nfin=1
Nit3p t3 tb3 vdd vdd pmos_rvt l=20n nfin=1
Nit3n t3 tb3 vss vss nmos_rvt l=20n nfin=1
Ngt7pa gt7_u h1 vdd vdd pmos_rvt l=20n nfin=1                  $ T7 = H2|(H1&L3)
Ngt7pb gt7_u l3 vdd vdd pmos_rvt l=20n nfin=1
Ngt7pc tb7 h2 gt7_u vdd pmos_rvt l=20n nfin=1
Ngt7na tb7 h1 gt7_s vss nmos_rvt l=20n nfin=1
Ngt7nb gt7_s l3 vss vss nmos_rvt l=20n nfin=1
Ngt7nc tb7 h2 vss vss nmos_rvt l=20n nfin=1
Nit7p t7 tb7 vdd vdd pmos_rvt l=20n nfin=1
Nit7n t7 tb7 vss vss nmos_rvt l=20n nfin=1
Ngt11pa gt11_u h2 vdd vdd pmos_rvt l=20n nfin=1                $ T11 = H3|(H2&L3)
Ngt11pb gt11_u l3 vdd vdd pmos_rvt l=20n nfin=1
Ngt11pc tb11 h3 gt11_u vdd pmos_rvt l=20n nfin=1
Ngt11na tb11 h2 gt11_s vss nmos_rvt l=20n nfin=1
Ngt11nb gt11_s l3 vss vss nmos_rvt l=20n nfin=1
Ngt11nc tb11 h3 vss vss nmos_rvt l=20n nfin=1
Nit11p t11 tb11 vdd vdd pmos_rvt l=20n nfin=1
Nit11n t11 tb11 vss vss nmos_rvt l=20n nfin=1
Ngt15pa tb15 h3 vdd vdd pmos_rvt l=20n nfin=1                  $ T15 = H3&L3
Ngt15pb tb15 l3 vdd vdd pmos_rvt l=20n nfin=1
Ngt15na tb15 h3 gt15_s vss nmos_rvt l=20n nfin=1
Ngt15nb gt15_s l3 vss vss nmos_rvt l=20n nfin=1
Nit15p t15 tb15 vdd vdd pmos_rvt l=20n nfin=1
Nit15n t15 tb15 vss vss nmos_rvt l=20n nfin=1

* BIAS
* The header gate comes from an NMOS mirror of ibd, so pull-up and pull-down carry the same V/R current.
Nmb vbp ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0                    $ mirror of ibd at 3 uA/fin (rx_bias diode density), same fins as a footer
Npb vbp vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0                    $ diode: vbp for the stage headers
Cdn ibd vss {100f*cfac}                                        $ decap: holds the footer gates against the kick of the switching stages
Cdp vbp vdd {100f*cfac}                                        $ decap: same for the header gates

* CHAIN A, I TO O
* 20 current-starved inverters; a step is C*(vdd/2)/I with I = V/R, so it follows R*C, not the drive.
* Each stage's header and footer also feed chain B's stage: the rising edge of i through chain A and
* the rising edge of ib through chain B pass the same source devices, so source mismatch shifts o and
* ob alike and the divider's phase split stays at half the input period. The two stages switch in
* opposite directions at the same instant, so a shared source still carries one edge at a time.
Nhp1 hp1 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0                  $ header: 24 fins at 3 uA/fin on vbp, gm/ID about 20 (slvt table), 0.1 V Vdsat
Naip1 a1 i hp1 vdd pmos_slvt l=20n nfin=6 delvtrand=0                      $ input switch, wider than the header so the header limits
Nain1 a1 i hn1 vss nmos_slvt l=20n nfin=6 delvtrand=0                      $ input switch, wider than the footer so the footer limits
Nhn1 hn1 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0                  $ footer: 24 fins at 3 uA/fin on ibd, about 74 uA at tt
Nhp2 hp2 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip2 a2 a1 hp2 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain2 a2 a1 hn2 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn2 hn2 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas2_0 a2 t1 ac2_0 vss nmos_slvt l=20n nfin=4 delvtrand=0                  $ load switch, T1: 4 units
Nasp2_0 a2 tb1 ac2_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0                $ transmission-gate PMOS half: the load follows both rails
Nad2_0 ac2_0 tb1 vss vss nmos_slvt l=20n nfin=1 delvtrand=0                $ holds an off load at vss (no floating node)
Ca2_0 ac2_0 vss {4*0.65f*cfac}                                 $ load, T1: 4 units of 0.65 fF*cfac
Nhp3 hp3 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip3 a3 a2 hp3 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain3 a3 a2 hn3 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn3 hn3 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas3_0 a3 t2 ac3_0 vss nmos_slvt l=20n nfin=4 delvtrand=0                  $ load switch, T2: 4 units
Nasp3_0 a3 tb2 ac3_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad3_0 ac3_0 tb2 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca3_0 ac3_0 vss {4*0.65f*cfac}                                 $ load, T2: 4 units
Nhp4 hp4 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip4 a4 a3 hp4 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain4 a4 a3 hn4 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn4 hn4 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas4_0 a4 t3 ac4_0 vss nmos_slvt l=20n nfin=4 delvtrand=0                  $ load switch, T3: 4 units
Nasp4_0 a4 tb3 ac4_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad4_0 ac4_0 tb3 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca4_0 ac4_0 vss {4*0.65f*cfac}                                 $ load, T3: 4 units
Nhp5 hp5 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip5 a5 a4 hp5 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain5 a5 a4 hn5 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn5 hn5 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas5_0 a5 h1 ac5_0 vss nmos_slvt l=20n nfin=4 delvtrand=0                  $ load switch, T4: 4 units
Nasp5_0 a5 h1b ac5_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad5_0 ac5_0 h1b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca5_0 ac5_0 vss {4*0.65f*cfac}                                 $ load, T4: 4 units
Nhp6 hp6 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip6 a6 a5 hp6 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain6 a6 a5 hn6 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn6 hn6 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas6_0 a6 t5 ac6_0 vss nmos_slvt l=20n nfin=4 delvtrand=0                  $ load switch, T5: 4 units
Nasp6_0 a6 tb5 ac6_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad6_0 ac6_0 tb5 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca6_0 ac6_0 vss {4*0.65f*cfac}                                 $ load, T5: 4 units
Nhp7 hp7 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip7 a7 a6 hp7 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain7 a7 a6 hn7 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn7 hn7 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas7_0 a7 t6 ac7_0 vss nmos_slvt l=20n nfin=4 delvtrand=0                  $ load switch, T6: 4 units
Nasp7_0 a7 tb6 ac7_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad7_0 ac7_0 tb6 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca7_0 ac7_0 vss {4*0.65f*cfac}                                 $ load, T6: 4 units
Nhp8 hp8 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip8 a8 a7 hp8 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain8 a8 a7 hn8 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn8 hn8 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas8_0 a8 t7 ac8_0 vss nmos_slvt l=20n nfin=4 delvtrand=0                  $ load switch, T7: 4 units
Nasp8_0 a8 tb7 ac8_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad8_0 ac8_0 tb7 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca8_0 ac8_0 vss {4*0.65f*cfac}                                 $ load, T7: 4 units
Nhp9 hp9 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip9 a9 a8 hp9 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain9 a9 a8 hn9 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn9 hn9 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas9_0 a9 h2 ac9_0 vss nmos_slvt l=20n nfin=4 delvtrand=0                  $ load switch, T8: 4 units
Nasp9_0 a9 h2b ac9_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad9_0 ac9_0 h2b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca9_0 ac9_0 vss {4*0.65f*cfac}                                 $ load, T8: 4 units
Nhp10 hp10 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip10 a10 a9 hp10 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain10 a10 a9 hn10 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn10 hn10 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas10_0 a10 t9 ac10_0 vss nmos_slvt l=20n nfin=4 delvtrand=0               $ load switch, T9: 4 units
Nasp10_0 a10 tb9 ac10_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad10_0 ac10_0 tb9 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca10_0 ac10_0 vss {4*0.65f*cfac}                               $ load, T9: 4 units
Nhp11 hp11 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip11 a11 a10 hp11 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain11 a11 a10 hn11 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn11 hn11 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas11_0 a11 t10 ac11_0 vss nmos_slvt l=20n nfin=4 delvtrand=0              $ load switch, T10: 4 units
Nasp11_0 a11 tb10 ac11_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad11_0 ac11_0 tb10 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca11_0 ac11_0 vss {4*0.65f*cfac}                               $ load, T10: 4 units
Nhp12 hp12 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip12 a12 a11 hp12 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain12 a12 a11 hn12 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn12 hn12 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas12_0 a12 t11 ac12_0 vss nmos_slvt l=20n nfin=4 delvtrand=0              $ load switch, T11: 4 units
Nasp12_0 a12 tb11 ac12_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad12_0 ac12_0 tb11 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca12_0 ac12_0 vss {4*0.65f*cfac}                               $ load, T11: 4 units
Nhp13 hp13 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip13 a13 a12 hp13 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain13 a13 a12 hn13 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn13 hn13 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas13_0 a13 h3 ac13_0 vss nmos_slvt l=20n nfin=4 delvtrand=0               $ load switch, T12: 4 units
Nasp13_0 a13 h3b ac13_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad13_0 ac13_0 h3b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca13_0 ac13_0 vss {4*0.65f*cfac}                               $ load, T12: 4 units
Nhp14 hp14 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip14 a14 a13 hp14 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain14 a14 a13 hn14 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn14 hn14 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas14_0 a14 t13 ac14_0 vss nmos_slvt l=20n nfin=4 delvtrand=0              $ load switch, T13: 4 units
Nasp14_0 a14 tb13 ac14_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad14_0 ac14_0 tb13 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca14_0 ac14_0 vss {4*0.65f*cfac}                               $ load, T13: 4 units
Nhp15 hp15 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip15 a15 a14 hp15 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain15 a15 a14 hn15 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn15 hn15 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas15_0 a15 t14 ac15_0 vss nmos_slvt l=20n nfin=4 delvtrand=0              $ load switch, T14: 4 units
Nasp15_0 a15 tb14 ac15_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad15_0 ac15_0 tb14 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca15_0 ac15_0 vss {4*0.65f*cfac}                               $ load, T14: 4 units
Nhp16 hp16 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip16 a16 a15 hp16 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain16 a16 a15 hn16 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn16 hn16 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas16_0 a16 t15 ac16_0 vss nmos_slvt l=20n nfin=4 delvtrand=0              $ load switch, T15: 4 units
Nasp16_0 a16 tb15 ac16_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nad16_0 ac16_0 tb15 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca16_0 ac16_0 vss {4*0.65f*cfac}                               $ load, T15: 4 units
Nhp17 hp17 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip17 a17 a16 hp17 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain17 a17 a16 hn17 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn17 hn17 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas17_0 a17 t1x ac17_0 vss nmos_slvt l=20n nfin=2 delvtrand=0              $ load switch, c1: 2.4 units
Nasp17_0 a17 c1b ac17_0 vdd pmos_slvt l=20n nfin=2 delvtrand=0
Nad17_0 ac17_0 c1b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca17_0 ac17_0 vss {2.4*0.65f*cfac}                             $ load, c1: 2.4 units; a stage-17 unit is worth 0.8 of a segment unit on the falling edge
Nhp18 hp18 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip18 a18 a17 hp18 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain18 a18 a17 hn18 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn18 hn18 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nas18_0 a18 t0 ac18_0 vss nmos_slvt l=20n nfin=1 delvtrand=0               $ load switch, c0: 1.4 units
Nasp18_0 a18 c0b ac18_0 vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nad18_0 ac18_0 c0b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Ca18_0 ac18_0 vss {1.4*0.65f*cfac}                             $ load, c0: 1.4 units; code 3 at 3/4 of the first segment, so the 3-to-4 step keeps margin at ss 0 C
Nhp19 hp19 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip19 a19 a18 hp19 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain19 a19 a18 hn19 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn19 hn19 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Nhp20 hp20 vbp vdd vdd pmos_slvt l=20n nfin=24 delvtrand=0
Naip20 a20 a19 hp20 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nain20 a20 a19 hn20 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nhn20 hn20 ibd vss vss nmos_slvt l=20n nfin=24 delvtrand=0
Naob1p ay a20 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0                   $ output buffer, full-current: squares the starved ramp
Naob1n ay a20 vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Naob2p o ay vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0                     $ output driver: 8 clock-device fins of ck_div
Naob2n o ay vss vss nmos_slvt l=20n nfin=4 delvtrand=0

* CHAIN B, IB TO OB
* Switches and loads only; the sources are chain A's.
Nbip1 b1 ib hp1 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin1 b1 ib hn1 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbip2 b2 b1 hp2 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin2 b2 b1 hn2 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs2_0 b2 t1 bc2_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp2_0 b2 tb1 bc2_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd2_0 bc2_0 tb1 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb2_0 bc2_0 vss {4*0.65f*cfac}
Nbip3 b3 b2 hp3 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin3 b3 b2 hn3 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs3_0 b3 t2 bc3_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp3_0 b3 tb2 bc3_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd3_0 bc3_0 tb2 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb3_0 bc3_0 vss {4*0.65f*cfac}
Nbip4 b4 b3 hp4 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin4 b4 b3 hn4 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs4_0 b4 t3 bc4_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp4_0 b4 tb3 bc4_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd4_0 bc4_0 tb3 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb4_0 bc4_0 vss {4*0.65f*cfac}
Nbip5 b5 b4 hp5 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin5 b5 b4 hn5 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs5_0 b5 h1 bc5_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp5_0 b5 h1b bc5_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd5_0 bc5_0 h1b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb5_0 bc5_0 vss {4*0.65f*cfac}
Nbip6 b6 b5 hp6 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin6 b6 b5 hn6 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs6_0 b6 t5 bc6_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp6_0 b6 tb5 bc6_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd6_0 bc6_0 tb5 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb6_0 bc6_0 vss {4*0.65f*cfac}
Nbip7 b7 b6 hp7 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin7 b7 b6 hn7 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs7_0 b7 t6 bc7_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp7_0 b7 tb6 bc7_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd7_0 bc7_0 tb6 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb7_0 bc7_0 vss {4*0.65f*cfac}
Nbip8 b8 b7 hp8 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin8 b8 b7 hn8 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs8_0 b8 t7 bc8_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp8_0 b8 tb7 bc8_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd8_0 bc8_0 tb7 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb8_0 bc8_0 vss {4*0.65f*cfac}
Nbip9 b9 b8 hp9 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin9 b9 b8 hn9 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs9_0 b9 h2 bc9_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp9_0 b9 h2b bc9_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd9_0 bc9_0 h2b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb9_0 bc9_0 vss {4*0.65f*cfac}
Nbip10 b10 b9 hp10 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin10 b10 b9 hn10 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs10_0 b10 t9 bc10_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp10_0 b10 tb9 bc10_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd10_0 bc10_0 tb9 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb10_0 bc10_0 vss {4*0.65f*cfac}
Nbip11 b11 b10 hp11 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin11 b11 b10 hn11 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs11_0 b11 t10 bc11_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp11_0 b11 tb10 bc11_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd11_0 bc11_0 tb10 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb11_0 bc11_0 vss {4*0.65f*cfac}
Nbip12 b12 b11 hp12 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin12 b12 b11 hn12 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs12_0 b12 t11 bc12_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp12_0 b12 tb11 bc12_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd12_0 bc12_0 tb11 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb12_0 bc12_0 vss {4*0.65f*cfac}
Nbip13 b13 b12 hp13 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin13 b13 b12 hn13 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs13_0 b13 h3 bc13_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp13_0 b13 h3b bc13_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd13_0 bc13_0 h3b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb13_0 bc13_0 vss {4*0.65f*cfac}
Nbip14 b14 b13 hp14 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin14 b14 b13 hn14 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs14_0 b14 t13 bc14_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp14_0 b14 tb13 bc14_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd14_0 bc14_0 tb13 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb14_0 bc14_0 vss {4*0.65f*cfac}
Nbip15 b15 b14 hp15 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin15 b15 b14 hn15 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs15_0 b15 t14 bc15_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp15_0 b15 tb14 bc15_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd15_0 bc15_0 tb14 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb15_0 bc15_0 vss {4*0.65f*cfac}
Nbip16 b16 b15 hp16 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin16 b16 b15 hn16 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs16_0 b16 t15 bc16_0 vss nmos_slvt l=20n nfin=4 delvtrand=0
Nbsp16_0 b16 tb15 bc16_0 vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbd16_0 bc16_0 tb15 vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb16_0 bc16_0 vss {4*0.65f*cfac}
Nbip17 b17 b16 hp17 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin17 b17 b16 hn17 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs17_0 b17 t1x bc17_0 vss nmos_slvt l=20n nfin=2 delvtrand=0
Nbsp17_0 b17 c1b bc17_0 vdd pmos_slvt l=20n nfin=2 delvtrand=0
Nbd17_0 bc17_0 c1b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb17_0 bc17_0 vss {2.4*0.65f*cfac}
Nbip18 b18 b17 hp18 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin18 b18 b17 hn18 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbs18_0 b18 t0 bc18_0 vss nmos_slvt l=20n nfin=1 delvtrand=0
Nbsp18_0 b18 c0b bc18_0 vdd pmos_slvt l=20n nfin=1 delvtrand=0
Nbd18_0 bc18_0 c0b vss vss nmos_slvt l=20n nfin=1 delvtrand=0
Cb18_0 bc18_0 vss {1.4*0.65f*cfac}
Nbip19 b19 b18 hp19 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin19 b19 b18 hn19 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbip20 b20 b19 hp20 vdd pmos_slvt l=20n nfin=6 delvtrand=0
Nbin20 b20 b19 hn20 vss nmos_slvt l=20n nfin=6 delvtrand=0
Nbob1p by b20 vdd vdd pmos_slvt l=20n nfin=2 delvtrand=0
Nbob1n by b20 vss vss nmos_slvt l=20n nfin=2 delvtrand=0
Nbob2p ob by vdd vdd pmos_slvt l=20n nfin=4 delvtrand=0
Nbob2n ob by vss vss nmos_slvt l=20n nfin=4 delvtrand=0

Cw_c0b c0b vss {cwire*cfac}
Cw_t0 t0 vss {cwire*cfac}
Cw_c1b c1b vss {cwire*cfac}
Cw_t1x t1x vss {cwire*cfac}
Cw_l1b l1b vss {cwire*cfac}
Cw_gl1_s gl1_s vss {cwire*cfac}
Cw_l1 l1 vss {cwire*cfac}
Cw_l2b l2b vss {cwire*cfac}
Cw_l2 l2 vss {cwire*cfac}
Cw_l3b l3b vss {cwire*cfac}
Cw_gl3_s gl3_s vss {cwire*cfac}
Cw_l3 l3 vss {cwire*cfac}
Cw_h1b h1b vss {cwire*cfac}
Cw_gh1_s gh1_s vss {cwire*cfac}
Cw_h1 h1 vss {cwire*cfac}
Cw_h2b h2b vss {cwire*cfac}
Cw_h2 h2 vss {cwire*cfac}
Cw_h3b h3b vss {cwire*cfac}
Cw_gh3_s gh3_s vss {cwire*cfac}
Cw_h3 h3 vss {cwire*cfac}
Cw_tb1 tb1 vss {cwire*cfac}
Cw_gt1_s gt1_s vss {cwire*cfac}
Cw_t1 t1 vss {cwire*cfac}
Cw_tb5 tb5 vss {cwire*cfac}
Cw_gt5_s gt5_s vss {cwire*cfac}
Cw_gt5_u gt5_u vss {cwire*cfac}
Cw_t5 t5 vss {cwire*cfac}
Cw_tb9 tb9 vss {cwire*cfac}
Cw_gt9_s gt9_s vss {cwire*cfac}
Cw_gt9_u gt9_u vss {cwire*cfac}
Cw_t9 t9 vss {cwire*cfac}
Cw_tb13 tb13 vss {cwire*cfac}
Cw_gt13_s gt13_s vss {cwire*cfac}
Cw_t13 t13 vss {cwire*cfac}
Cw_tb2 tb2 vss {cwire*cfac}
Cw_gt2_s gt2_s vss {cwire*cfac}
Cw_t2 t2 vss {cwire*cfac}
Cw_tb6 tb6 vss {cwire*cfac}
Cw_gt6_s gt6_s vss {cwire*cfac}
Cw_gt6_u gt6_u vss {cwire*cfac}
Cw_t6 t6 vss {cwire*cfac}
Cw_tb10 tb10 vss {cwire*cfac}
Cw_gt10_s gt10_s vss {cwire*cfac}
Cw_gt10_u gt10_u vss {cwire*cfac}
Cw_t10 t10 vss {cwire*cfac}
Cw_tb14 tb14 vss {cwire*cfac}
Cw_gt14_s gt14_s vss {cwire*cfac}
Cw_t14 t14 vss {cwire*cfac}
Cw_tb3 tb3 vss {cwire*cfac}
Cw_gt3_s gt3_s vss {cwire*cfac}
Cw_t3 t3 vss {cwire*cfac}
Cw_tb7 tb7 vss {cwire*cfac}
Cw_gt7_s gt7_s vss {cwire*cfac}
Cw_gt7_u gt7_u vss {cwire*cfac}
Cw_t7 t7 vss {cwire*cfac}
Cw_tb11 tb11 vss {cwire*cfac}
Cw_gt11_s gt11_s vss {cwire*cfac}
Cw_gt11_u gt11_u vss {cwire*cfac}
Cw_t11 t11 vss {cwire*cfac}
Cw_tb15 tb15 vss {cwire*cfac}
Cw_gt15_s gt15_s vss {cwire*cfac}
Cw_t15 t15 vss {cwire*cfac}
Cw_vbp vbp vss {cwire*cfac}
Cw_a1 a1 vss {cwire*cfac}
Cw_ap1 hp1 vss {cwire*cfac}
Cw_an1 hn1 vss {cwire*cfac}
Cw_a2 a2 vss {cwire*cfac}
Cw_ap2 hp2 vss {cwire*cfac}
Cw_an2 hn2 vss {cwire*cfac}
Cw_ac2_0 ac2_0 vss {cwire*cfac}
Cw_a3 a3 vss {cwire*cfac}
Cw_ap3 hp3 vss {cwire*cfac}
Cw_an3 hn3 vss {cwire*cfac}
Cw_ac3_0 ac3_0 vss {cwire*cfac}
Cw_a4 a4 vss {cwire*cfac}
Cw_ap4 hp4 vss {cwire*cfac}
Cw_an4 hn4 vss {cwire*cfac}
Cw_ac4_0 ac4_0 vss {cwire*cfac}
Cw_a5 a5 vss {cwire*cfac}
Cw_ap5 hp5 vss {cwire*cfac}
Cw_an5 hn5 vss {cwire*cfac}
Cw_ac5_0 ac5_0 vss {cwire*cfac}
Cw_a6 a6 vss {cwire*cfac}
Cw_ap6 hp6 vss {cwire*cfac}
Cw_an6 hn6 vss {cwire*cfac}
Cw_ac6_0 ac6_0 vss {cwire*cfac}
Cw_a7 a7 vss {cwire*cfac}
Cw_ap7 hp7 vss {cwire*cfac}
Cw_an7 hn7 vss {cwire*cfac}
Cw_ac7_0 ac7_0 vss {cwire*cfac}
Cw_a8 a8 vss {cwire*cfac}
Cw_ap8 hp8 vss {cwire*cfac}
Cw_an8 hn8 vss {cwire*cfac}
Cw_ac8_0 ac8_0 vss {cwire*cfac}
Cw_a9 a9 vss {cwire*cfac}
Cw_ap9 hp9 vss {cwire*cfac}
Cw_an9 hn9 vss {cwire*cfac}
Cw_ac9_0 ac9_0 vss {cwire*cfac}
Cw_a10 a10 vss {cwire*cfac}
Cw_ap10 hp10 vss {cwire*cfac}
Cw_an10 hn10 vss {cwire*cfac}
Cw_ac10_0 ac10_0 vss {cwire*cfac}
Cw_a11 a11 vss {cwire*cfac}
Cw_ap11 hp11 vss {cwire*cfac}
Cw_an11 hn11 vss {cwire*cfac}
Cw_ac11_0 ac11_0 vss {cwire*cfac}
Cw_a12 a12 vss {cwire*cfac}
Cw_ap12 hp12 vss {cwire*cfac}
Cw_an12 hn12 vss {cwire*cfac}
Cw_ac12_0 ac12_0 vss {cwire*cfac}
Cw_a13 a13 vss {cwire*cfac}
Cw_ap13 hp13 vss {cwire*cfac}
Cw_an13 hn13 vss {cwire*cfac}
Cw_ac13_0 ac13_0 vss {cwire*cfac}
Cw_a14 a14 vss {cwire*cfac}
Cw_ap14 hp14 vss {cwire*cfac}
Cw_an14 hn14 vss {cwire*cfac}
Cw_ac14_0 ac14_0 vss {cwire*cfac}
Cw_a15 a15 vss {cwire*cfac}
Cw_ap15 hp15 vss {cwire*cfac}
Cw_an15 hn15 vss {cwire*cfac}
Cw_ac15_0 ac15_0 vss {cwire*cfac}
Cw_a16 a16 vss {cwire*cfac}
Cw_ap16 hp16 vss {cwire*cfac}
Cw_an16 hn16 vss {cwire*cfac}
Cw_ac16_0 ac16_0 vss {cwire*cfac}
Cw_a17 a17 vss {cwire*cfac}
Cw_ap17 hp17 vss {cwire*cfac}
Cw_an17 hn17 vss {cwire*cfac}
Cw_ac17_0 ac17_0 vss {cwire*cfac}
Cw_a18 a18 vss {cwire*cfac}
Cw_ap18 hp18 vss {cwire*cfac}
Cw_an18 hn18 vss {cwire*cfac}
Cw_ac18_0 ac18_0 vss {cwire*cfac}
Cw_a19 a19 vss {cwire*cfac}
Cw_ap19 hp19 vss {cwire*cfac}
Cw_an19 hn19 vss {cwire*cfac}
Cw_a20 a20 vss {cwire*cfac}
Cw_ap20 hp20 vss {cwire*cfac}
Cw_an20 hn20 vss {cwire*cfac}
Cw_ay ay vss {cwire*cfac}
Cw_o o vss {cwire*cfac}
Cw_b1 b1 vss {cwire*cfac}
Cw_b2 b2 vss {cwire*cfac}
Cw_bc2_0 bc2_0 vss {cwire*cfac}
Cw_b3 b3 vss {cwire*cfac}
Cw_bc3_0 bc3_0 vss {cwire*cfac}
Cw_b4 b4 vss {cwire*cfac}
Cw_bc4_0 bc4_0 vss {cwire*cfac}
Cw_b5 b5 vss {cwire*cfac}
Cw_bc5_0 bc5_0 vss {cwire*cfac}
Cw_b6 b6 vss {cwire*cfac}
Cw_bc6_0 bc6_0 vss {cwire*cfac}
Cw_b7 b7 vss {cwire*cfac}
Cw_bc7_0 bc7_0 vss {cwire*cfac}
Cw_b8 b8 vss {cwire*cfac}
Cw_bc8_0 bc8_0 vss {cwire*cfac}
Cw_b9 b9 vss {cwire*cfac}
Cw_bc9_0 bc9_0 vss {cwire*cfac}
Cw_b10 b10 vss {cwire*cfac}
Cw_bc10_0 bc10_0 vss {cwire*cfac}
Cw_b11 b11 vss {cwire*cfac}
Cw_bc11_0 bc11_0 vss {cwire*cfac}
Cw_b12 b12 vss {cwire*cfac}
Cw_bc12_0 bc12_0 vss {cwire*cfac}
Cw_b13 b13 vss {cwire*cfac}
Cw_bc13_0 bc13_0 vss {cwire*cfac}
Cw_b14 b14 vss {cwire*cfac}
Cw_bc14_0 bc14_0 vss {cwire*cfac}
Cw_b15 b15 vss {cwire*cfac}
Cw_bc15_0 bc15_0 vss {cwire*cfac}
Cw_b16 b16 vss {cwire*cfac}
Cw_bc16_0 bc16_0 vss {cwire*cfac}
Cw_b17 b17 vss {cwire*cfac}
Cw_bc17_0 bc17_0 vss {cwire*cfac}
Cw_b18 b18 vss {cwire*cfac}
Cw_bc18_0 bc18_0 vss {cwire*cfac}
Cw_b19 b19 vss {cwire*cfac}
Cw_b20 b20 vss {cwire*cfac}
Cw_by by vss {cwire*cfac}
Cw_ob ob vss {cwire*cfac}
.ends ck_dly
