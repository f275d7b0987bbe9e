* tx_sst: four-level SST driver, legs A (112.5 ohm) and B (225 ohm) in parallel = 75 ohm at the pad.
* Each leg pulls the pad to vdd (leg input 1) or vss (0); levels +1=(a,b)=(1,1), +1/3=(1,0), -1/3=(0,1),
* -1=(0,0). Each leg is 7 slices per side: an always-on base slice of 52 LSB and binary slices of
* 1..32 LSB, each an ideal resistor in series with its own switch FinFET, so the 6-bit code trims the
* resistor spread as well as the switch (R10). One pull-up code pu and one pull-down code pd serve both
* legs, so A:B stays 1:2. G(code) = (52 + code) LSB: span G(63)/G(0) = 2.21, step 1/(52+code) <= 1.92 %.
* Switch share of each slice about a quarter (pull-up 1.5 fin and pull-down 1 fin per LSB of leg B),
* so the slice spread over corners is about 3/4 resistor (+-15 %) and 1/4 FinFET: the untrimmed Z moves
* +24 % at ss and -17 % at ff, and the 75 ohm code stays inside 4..59 with 7.5 codes to spare at ss.
* Switch resistance per fin at |VGS| = vdd, |VDS| = 40 mV, tt (a triode point one-point swept for this
* block; the tables give the saturated points): pmos_slvt 6.68 kohm, nmos_slvt 5.03 kohm; the slice
* resistors are the slice's share minus that, scaled by 0.987 after the tt run of benches/tx_sst_z.sp.
* Each switch gate has its own NAND2 (pull-up, enable pu_k) or NOR2 (pull-down, enable pd_k inverted);
* the base slices use the same gates with the enable tied on, so every slice has one gate delay.
* Input chain per leg: a -> I1 -> I2 -> x (fanout 4..5 per stage) -> slice gates -> switches.
*
* ports: a b    leg inputs, CMOS from tx_mux4 (0 / vdd, 8 GBd); each presents 10 fins (n5 + p5)
*        pu0..pu5 pull-up code (pu5 MSB), pd0..pd5 pull-down code; static CMOS; untrimmed = 32 (pu5=pd5=1)
*        pad   driver output, into pad (200 fF) and the 50 ohm line to vtt = vdd/2
*        vdd vss
* Figures (schematic, transistors; signoff sim signoff/lane.toml BENCH --corner tt|ss|ff):
*   benches/tx_sst_z.sp, Z = -dV/dI at the pad, four levels:   tt           ss           ff
*     code 32 (untrimmed), ohm                               74.9..77.5   91.6..96.1   61.9..64.0
*     code 0, ohm                                            121.6..125.4 149.8..155.2 100.3..103.6
*     code 63, ohm                                           54.5..56.5   66.4..70.3   45.1..46.7
*     largest / smallest step per LSB, %                     1.96 / 0.88  1.97 / 0.87  1.95 / 0.88
*     span Z(0)/Z(63), lowest of pull-up and pull-down       2.23         2.24         2.22
*     code for 75 ohm, pull-up / pull-down                   31.9 / 32.6  51.5 / 50.1  17.4 / 18.9
*   benches/tx_sst.sp at code 32, 50 ohm to vtt after the 200 fF pad:
*     levels +1 / +1/3 / -1/3 / -1 about vtt, mV             141 / 47.8 / -46.7 / -140.7 (tt)
*     inner level error against a third of the outer, %      1.5          0.9          1.9
*     pad edges 20-80 %, rise / fall, ps                     10.1 / 10.4  12.9 / 13.6  8.3 / 8.4
*     delay a -> pad (50 %), ps                              25.8         31.7         22.2
*     supply, tt: +1 1976 uW, +1/3 1893 uW, -1/3 1235 uW, -1 0.3 uW static; 173 uW more at one
*     transition per UI on both legs (pre-drivers and switching), 86 uW at random data.
.subckt tx_sst a b pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 pad vdd vss
* --- input chains (FO 4..5 per stage; leg B is leg A at about half size, with a dummy load on b so that
*     a and b load the two tx_mux4 outputs alike and the two legs switch together)
Nn_i1a ia a vss vss nmos_slvt l=20n nfin=5 $ I1 leg A: input load 10 fins for the mux output inverter
Np_i1a ia a vdd vdd pmos_slvt l=20n nfin=5 $ p = n: the tables' balanced inverter (pmos 44.7, nmos 49.1 uA/fin)
Nn_i2a xa ia vss vss nmos_slvt l=20n nfin=22 $ I2 leg A: drives 222 fins of slice gates, FO 5.0
Np_i2a xa ia vdd vdd pmos_slvt l=20n nfin=22 $ I1 drives 44 fins, FO 4.4
Nn_i1b ib b vss vss nmos_slvt l=20n nfin=3 $ I1 leg B: drives 24 fins, FO 4.0
Np_i1b ib b vdd vdd pmos_slvt l=20n nfin=3 $
Nn_db bd b vss vss nmos_slvt l=20n nfin=2 $ dummy inverter: b sees 10 fins like a
Np_db bd b vdd vdd pmos_slvt l=20n nfin=2 $ (its output bd loads only itself)
Nn_i2b xb ib vss vss nmos_slvt l=20n nfin=12 $ I2 leg B: drives 120 fins of slice gates, FO 5.0
Np_i2b xb ib vdd vdd pmos_slvt l=20n nfin=12 $
* --- pull-down code inverters (static): NOR2 enables
Nn_pdb0 pdb0 pd0 vss vss nmos_slvt l=20n nfin=1 $ static, minimum size
Np_pdb0 pdb0 pd0 vdd vdd pmos_slvt l=20n nfin=1 $
Nn_pdb1 pdb1 pd1 vss vss nmos_slvt l=20n nfin=1 $
Np_pdb1 pdb1 pd1 vdd vdd pmos_slvt l=20n nfin=1 $
Nn_pdb2 pdb2 pd2 vss vss nmos_slvt l=20n nfin=1 $
Np_pdb2 pdb2 pd2 vdd vdd pmos_slvt l=20n nfin=1 $
Nn_pdb3 pdb3 pd3 vss vss nmos_slvt l=20n nfin=1 $
Np_pdb3 pdb3 pd3 vdd vdd pmos_slvt l=20n nfin=1 $
Nn_pdb4 pdb4 pd4 vss vss nmos_slvt l=20n nfin=1 $
Np_pdb4 pdb4 pd4 vdd vdd pmos_slvt l=20n nfin=1 $
Nn_pdb5 pdb5 pd5 vss vss nmos_slvt l=20n nfin=1 $
Np_pdb5 pdb5 pd5 vdd vdd pmos_slvt l=20n nfin=1 $
Cw_ia ia vss {cwire*cfac}
Cw_ib ib vss {cwire*cfac}
Cw_bd bd vss {cwire*cfac}
Cw_xa xa vss {cwire*cfac}
Cw_xb xb vss {cwire*cfac}
Cw_pdb0 pdb0 vss {cwire*cfac}
Cw_pdb1 pdb1 vss {cwire*cfac}
Cw_pdb2 pdb2 vss {cwire*cfac}
Cw_pdb3 pdb3 vss {cwire*cfac}
Cw_pdb4 pdb4 vss {cwire*cfac}
Cw_pdb5 pdb5 vss {cwire*cfac}
Cw_pad pad vss {cwire*cfac}
* --- leg A: 112.5 ohm at code 32; LSB slice 9450 ohm, base slice 181.7 ohm ---
* slice a0: 1 LSB
Np_a0x gpa0 xa vdd vdd pmos_slvt l=20n nfin=1 $ NAND2 pull-up of the switch gate (switch off), FO 1.0
Np_a0e gpa0 pu0 vdd vdd pmos_slvt l=20n nfin=1 $ NAND2 enable leg
Nn_a0x gpa0 xa mpa0 vss nmos_slvt l=20n nfin=2 $ NAND2 data device at the output for speed; 2x for the stack
Nn_a0e mpa0 pu0 vss vss nmos_slvt l=20n nfin=2 $ NAND2 enable device at the rail
Nsp_a0 spa0 gpa0 vdd vdd pmos_slvt l=20n nfin=3 $ switch: 2227 ohm at tt, 24 % of the slice
Rp_a0 spa0 pad {7100.5*rfac} $ slice resistor, 9450.0 ohm slice minus switch
Np_a0f mna0 pdb0 vdd vdd pmos_slvt l=20n nfin=2 $ NOR2 enable device at the rail; 2x for the stack
Np_a0y gna0 xa mna0 vdd pmos_slvt l=20n nfin=2 $ NOR2 data device at the output
Nn_a0y gna0 xa vss vss nmos_slvt l=20n nfin=1 $ NOR2 pull-down of the switch gate (switch off), FO 0.7
Nn_a0f gna0 pdb0 vss vss nmos_slvt l=20n nfin=1 $ NOR2 enable leg
Nsn_a0 sna0 gna0 vss vss nmos_slvt l=20n nfin=2 $ switch: 2515 ohm at tt, 27 % of the slice
Rn_a0 sna0 pad {6812.1*rfac} $ slice resistor, 9450.0 ohm slice minus switch
Cw_gpa0 gpa0 vss {cwire*cfac}
Cw_mpa0 mpa0 vss {cwire*cfac}
Cw_spa0 spa0 vss {cwire*cfac}
Cw_mna0 mna0 vss {cwire*cfac}
Cw_gna0 gna0 vss {cwire*cfac}
Cw_sna0 sna0 vss {cwire*cfac}
* slice a1: 2 LSB
Np_a1x gpa1 xa vdd vdd pmos_slvt l=20n nfin=1 $ NAND2 pull-up of the switch gate (switch off), FO 2.0
Np_a1e gpa1 pu1 vdd vdd pmos_slvt l=20n nfin=1 $ NAND2 enable leg
Nn_a1x gpa1 xa mpa1 vss nmos_slvt l=20n nfin=2 $ NAND2 data device at the output for speed; 2x for the stack
Nn_a1e mpa1 pu1 vss vss nmos_slvt l=20n nfin=2 $ NAND2 enable device at the rail
Nsp_a1 spa1 gpa1 vdd vdd pmos_slvt l=20n nfin=6 $ switch: 1113 ohm at tt, 24 % of the slice
Rp_a1 spa1 pad {3550.2*rfac} $ slice resistor, 4725.0 ohm slice minus switch
Np_a1f mna1 pdb1 vdd vdd pmos_slvt l=20n nfin=2 $ NOR2 enable device at the rail; 2x for the stack
Np_a1y gna1 xa mna1 vdd pmos_slvt l=20n nfin=2 $ NOR2 data device at the output
Nn_a1y gna1 xa vss vss nmos_slvt l=20n nfin=1 $ NOR2 pull-down of the switch gate (switch off), FO 1.3
Nn_a1f gna1 pdb1 vss vss nmos_slvt l=20n nfin=1 $ NOR2 enable leg
Nsn_a1 sna1 gna1 vss vss nmos_slvt l=20n nfin=4 $ switch: 1258 ohm at tt, 27 % of the slice
Rn_a1 sna1 pad {3406.1*rfac} $ slice resistor, 4725.0 ohm slice minus switch
Cw_gpa1 gpa1 vss {cwire*cfac}
Cw_mpa1 mpa1 vss {cwire*cfac}
Cw_spa1 spa1 vss {cwire*cfac}
Cw_mna1 mna1 vss {cwire*cfac}
Cw_gna1 gna1 vss {cwire*cfac}
Cw_sna1 sna1 vss {cwire*cfac}
* slice a2: 4 LSB
Np_a2x gpa2 xa vdd vdd pmos_slvt l=20n nfin=2 $ NAND2 pull-up of the switch gate (switch off), FO 2.0
Np_a2e gpa2 pu2 vdd vdd pmos_slvt l=20n nfin=2 $ NAND2 enable leg
Nn_a2x gpa2 xa mpa2 vss nmos_slvt l=20n nfin=4 $ NAND2 data device at the output for speed; 2x for the stack
Nn_a2e mpa2 pu2 vss vss nmos_slvt l=20n nfin=4 $ NAND2 enable device at the rail
Nsp_a2 spa2 gpa2 vdd vdd pmos_slvt l=20n nfin=12 $ switch: 557 ohm at tt, 24 % of the slice
Rp_a2 spa2 pad {1775.1*rfac} $ slice resistor, 2362.5 ohm slice minus switch
Np_a2f mna2 pdb2 vdd vdd pmos_slvt l=20n nfin=2 $ NOR2 enable device at the rail; 2x for the stack
Np_a2y gna2 xa mna2 vdd pmos_slvt l=20n nfin=2 $ NOR2 data device at the output
Nn_a2y gna2 xa vss vss nmos_slvt l=20n nfin=1 $ NOR2 pull-down of the switch gate (switch off), FO 2.7
Nn_a2f gna2 pdb2 vss vss nmos_slvt l=20n nfin=1 $ NOR2 enable leg
Nsn_a2 sna2 gna2 vss vss nmos_slvt l=20n nfin=8 $ switch: 629 ohm at tt, 27 % of the slice
Rn_a2 sna2 pad {1703.0*rfac} $ slice resistor, 2362.5 ohm slice minus switch
Cw_gpa2 gpa2 vss {cwire*cfac}
Cw_mpa2 mpa2 vss {cwire*cfac}
Cw_spa2 spa2 vss {cwire*cfac}
Cw_mna2 mna2 vss {cwire*cfac}
Cw_gna2 gna2 vss {cwire*cfac}
Cw_sna2 sna2 vss {cwire*cfac}
* slice a3: 8 LSB
Np_a3x gpa3 xa vdd vdd pmos_slvt l=20n nfin=3 $ NAND2 pull-up of the switch gate (switch off), FO 2.7
Np_a3e gpa3 pu3 vdd vdd pmos_slvt l=20n nfin=3 $ NAND2 enable leg
Nn_a3x gpa3 xa mpa3 vss nmos_slvt l=20n nfin=6 $ NAND2 data device at the output for speed; 2x for the stack
Nn_a3e mpa3 pu3 vss vss nmos_slvt l=20n nfin=6 $ NAND2 enable device at the rail
Nsp_a3 spa3 gpa3 vdd vdd pmos_slvt l=20n nfin=24 $ switch: 278 ohm at tt, 24 % of the slice
Rp_a3 spa3 pad {887.6*rfac} $ slice resistor, 1181.2 ohm slice minus switch
Np_a3f mna3 pdb3 vdd vdd pmos_slvt l=20n nfin=4 $ NOR2 enable device at the rail; 2x for the stack
Np_a3y gna3 xa mna3 vdd pmos_slvt l=20n nfin=4 $ NOR2 data device at the output
Nn_a3y gna3 xa vss vss nmos_slvt l=20n nfin=2 $ NOR2 pull-down of the switch gate (switch off), FO 2.7
Nn_a3f gna3 pdb3 vss vss nmos_slvt l=20n nfin=2 $ NOR2 enable leg
Nsn_a3 sna3 gna3 vss vss nmos_slvt l=20n nfin=16 $ switch: 314 ohm at tt, 27 % of the slice
Rn_a3 sna3 pad {851.5*rfac} $ slice resistor, 1181.2 ohm slice minus switch
Cw_gpa3 gpa3 vss {cwire*cfac}
Cw_mpa3 mpa3 vss {cwire*cfac}
Cw_spa3 spa3 vss {cwire*cfac}
Cw_mna3 mna3 vss {cwire*cfac}
Cw_gna3 gna3 vss {cwire*cfac}
Cw_sna3 sna3 vss {cwire*cfac}
* slice a4: 16 LSB
Np_a4x gpa4 xa vdd vdd pmos_slvt l=20n nfin=6 $ NAND2 pull-up of the switch gate (switch off), FO 2.7
Np_a4e gpa4 pu4 vdd vdd pmos_slvt l=20n nfin=6 $ NAND2 enable leg
Nn_a4x gpa4 xa mpa4 vss nmos_slvt l=20n nfin=12 $ NAND2 data device at the output for speed; 2x for the stack
Nn_a4e mpa4 pu4 vss vss nmos_slvt l=20n nfin=12 $ NAND2 enable device at the rail
Nsp_a4 spa4 gpa4 vdd vdd pmos_slvt l=20n nfin=48 $ switch: 139 ohm at tt, 24 % of the slice
Rp_a4 spa4 pad {443.8*rfac} $ slice resistor, 590.6 ohm slice minus switch
Np_a4f mna4 pdb4 vdd vdd pmos_slvt l=20n nfin=8 $ NOR2 enable device at the rail; 2x for the stack
Np_a4y gna4 xa mna4 vdd pmos_slvt l=20n nfin=8 $ NOR2 data device at the output
Nn_a4y gna4 xa vss vss nmos_slvt l=20n nfin=4 $ NOR2 pull-down of the switch gate (switch off), FO 2.7
Nn_a4f gna4 pdb4 vss vss nmos_slvt l=20n nfin=4 $ NOR2 enable leg
Nsn_a4 sna4 gna4 vss vss nmos_slvt l=20n nfin=32 $ switch: 157 ohm at tt, 27 % of the slice
Rn_a4 sna4 pad {425.8*rfac} $ slice resistor, 590.6 ohm slice minus switch
Cw_gpa4 gpa4 vss {cwire*cfac}
Cw_mpa4 mpa4 vss {cwire*cfac}
Cw_spa4 spa4 vss {cwire*cfac}
Cw_mna4 mna4 vss {cwire*cfac}
Cw_gna4 gna4 vss {cwire*cfac}
Cw_sna4 sna4 vss {cwire*cfac}
* slice a5: 32 LSB
Np_a5x gpa5 xa vdd vdd pmos_slvt l=20n nfin=12 $ NAND2 pull-up of the switch gate (switch off), FO 2.7
Np_a5e gpa5 pu5 vdd vdd pmos_slvt l=20n nfin=12 $ NAND2 enable leg
Nn_a5x gpa5 xa mpa5 vss nmos_slvt l=20n nfin=24 $ NAND2 data device at the output for speed; 2x for the stack
Nn_a5e mpa5 pu5 vss vss nmos_slvt l=20n nfin=24 $ NAND2 enable device at the rail
Nsp_a5 spa5 gpa5 vdd vdd pmos_slvt l=20n nfin=96 $ switch: 70 ohm at tt, 24 % of the slice
Rp_a5 spa5 pad {221.9*rfac} $ slice resistor, 295.3 ohm slice minus switch
Np_a5f mna5 pdb5 vdd vdd pmos_slvt l=20n nfin=16 $ NOR2 enable device at the rail; 2x for the stack
Np_a5y gna5 xa mna5 vdd pmos_slvt l=20n nfin=16 $ NOR2 data device at the output
Nn_a5y gna5 xa vss vss nmos_slvt l=20n nfin=8 $ NOR2 pull-down of the switch gate (switch off), FO 2.7
Nn_a5f gna5 pdb5 vss vss nmos_slvt l=20n nfin=8 $ NOR2 enable leg
Nsn_a5 sna5 gna5 vss vss nmos_slvt l=20n nfin=64 $ switch: 79 ohm at tt, 27 % of the slice
Rn_a5 sna5 pad {212.9*rfac} $ slice resistor, 295.3 ohm slice minus switch
Cw_gpa5 gpa5 vss {cwire*cfac}
Cw_mpa5 mpa5 vss {cwire*cfac}
Cw_spa5 spa5 vss {cwire*cfac}
Cw_mna5 mna5 vss {cwire*cfac}
Cw_gna5 gna5 vss {cwire*cfac}
Cw_sna5 sna5 vss {cwire*cfac}
* slice abase: base 52 LSB, always on
Np_abasex gpabase xa vdd vdd pmos_slvt l=20n nfin=20 $ NAND2 pull-up of the switch gate (switch off), FO 2.6
Np_abasee gpabase vdd vdd vdd pmos_slvt l=20n nfin=20 $ NAND2 enable leg
Nn_abasex gpabase xa mpabase vss nmos_slvt l=20n nfin=40 $ NAND2 data device at the output for speed; 2x for the stack
Nn_abasee mpabase vdd vss vss nmos_slvt l=20n nfin=40 $ NAND2 enable device at the rail
Nsp_abase spabase gpabase vdd vdd pmos_slvt l=20n nfin=156 $ switch: 43 ohm at tt, 24 % of the slice
Rp_abase spabase pad {136.5*rfac} $ slice resistor, 181.7 ohm slice minus switch
Np_abasef mnabase vss vdd vdd pmos_slvt l=20n nfin=26 $ NOR2 enable device at the rail; 2x for the stack
Np_abasey gnabase xa mnabase vdd pmos_slvt l=20n nfin=26 $ NOR2 data device at the output
Nn_abasey gnabase xa vss vss nmos_slvt l=20n nfin=13 $ NOR2 pull-down of the switch gate (switch off), FO 2.6
Nn_abasef gnabase vss vss vss nmos_slvt l=20n nfin=13 $ NOR2 enable leg
Nsn_abase snabase gnabase vss vss nmos_slvt l=20n nfin=103 $ switch: 49 ohm at tt, 27 % of the slice
Rn_abase snabase pad {130.5*rfac} $ slice resistor, 181.7 ohm slice minus switch
Cw_gpabase gpabase vss {cwire*cfac}
Cw_mpabase mpabase vss {cwire*cfac}
Cw_spabase spabase vss {cwire*cfac}
Cw_mnabase mnabase vss {cwire*cfac}
Cw_gnabase gnabase vss {cwire*cfac}
Cw_snabase snabase vss {cwire*cfac}
* leg A: gate load on xa = 225 fins
* --- leg B: 225.0 ohm at code 32; LSB slice 18900 ohm, base slice 363.5 ohm ---
* slice b0: 1 LSB
Np_b0x gpb0 xb vdd vdd pmos_slvt l=20n nfin=1 $ NAND2 pull-up of the switch gate (switch off), FO 0.3
Np_b0e gpb0 pu0 vdd vdd pmos_slvt l=20n nfin=1 $ NAND2 enable leg
Nn_b0x gpb0 xb mpb0 vss nmos_slvt l=20n nfin=2 $ NAND2 data device at the output for speed; 2x for the stack
Nn_b0e mpb0 pu0 vss vss nmos_slvt l=20n nfin=2 $ NAND2 enable device at the rail
Nsp_b0 spb0 gpb0 vdd vdd pmos_slvt l=20n nfin=1 $ switch: 6680 ohm at tt, 35 % of the slice
Rp_b0 spb0 pad {11974.3*rfac} $ slice resistor, 18900.0 ohm slice minus switch
Np_b0f mnb0 pdb0 vdd vdd pmos_slvt l=20n nfin=2 $ NOR2 enable device at the rail; 2x for the stack
Np_b0y gnb0 xb mnb0 vdd pmos_slvt l=20n nfin=2 $ NOR2 data device at the output
Nn_b0y gnb0 xb vss vss nmos_slvt l=20n nfin=1 $ NOR2 pull-down of the switch gate (switch off), FO 0.3
Nn_b0f gnb0 pdb0 vss vss nmos_slvt l=20n nfin=1 $ NOR2 enable leg
Nsn_b0 snb0 gnb0 vss vss nmos_slvt l=20n nfin=1 $ switch: 5030 ohm at tt, 27 % of the slice
Rn_b0 snb0 pad {13624.3*rfac} $ slice resistor, 18900.0 ohm slice minus switch
Cw_gpb0 gpb0 vss {cwire*cfac}
Cw_mpb0 mpb0 vss {cwire*cfac}
Cw_spb0 spb0 vss {cwire*cfac}
Cw_mnb0 mnb0 vss {cwire*cfac}
Cw_gnb0 gnb0 vss {cwire*cfac}
Cw_snb0 snb0 vss {cwire*cfac}
* slice b1: 2 LSB
Np_b1x gpb1 xb vdd vdd pmos_slvt l=20n nfin=1 $ NAND2 pull-up of the switch gate (switch off), FO 1.0
Np_b1e gpb1 pu1 vdd vdd pmos_slvt l=20n nfin=1 $ NAND2 enable leg
Nn_b1x gpb1 xb mpb1 vss nmos_slvt l=20n nfin=2 $ NAND2 data device at the output for speed; 2x for the stack
Nn_b1e mpb1 pu1 vss vss nmos_slvt l=20n nfin=2 $ NAND2 enable device at the rail
Nsp_b1 spb1 gpb1 vdd vdd pmos_slvt l=20n nfin=3 $ switch: 2227 ohm at tt, 24 % of the slice
Rp_b1 spb1 pad {7100.5*rfac} $ slice resistor, 9450.0 ohm slice minus switch
Np_b1f mnb1 pdb1 vdd vdd pmos_slvt l=20n nfin=2 $ NOR2 enable device at the rail; 2x for the stack
Np_b1y gnb1 xb mnb1 vdd pmos_slvt l=20n nfin=2 $ NOR2 data device at the output
Nn_b1y gnb1 xb vss vss nmos_slvt l=20n nfin=1 $ NOR2 pull-down of the switch gate (switch off), FO 0.7
Nn_b1f gnb1 pdb1 vss vss nmos_slvt l=20n nfin=1 $ NOR2 enable leg
Nsn_b1 snb1 gnb1 vss vss nmos_slvt l=20n nfin=2 $ switch: 2515 ohm at tt, 27 % of the slice
Rn_b1 snb1 pad {6812.1*rfac} $ slice resistor, 9450.0 ohm slice minus switch
Cw_gpb1 gpb1 vss {cwire*cfac}
Cw_mpb1 mpb1 vss {cwire*cfac}
Cw_spb1 spb1 vss {cwire*cfac}
Cw_mnb1 mnb1 vss {cwire*cfac}
Cw_gnb1 gnb1 vss {cwire*cfac}
Cw_snb1 snb1 vss {cwire*cfac}
* slice b2: 4 LSB
Np_b2x gpb2 xb vdd vdd pmos_slvt l=20n nfin=1 $ NAND2 pull-up of the switch gate (switch off), FO 2.0
Np_b2e gpb2 pu2 vdd vdd pmos_slvt l=20n nfin=1 $ NAND2 enable leg
Nn_b2x gpb2 xb mpb2 vss nmos_slvt l=20n nfin=2 $ NAND2 data device at the output for speed; 2x for the stack
Nn_b2e mpb2 pu2 vss vss nmos_slvt l=20n nfin=2 $ NAND2 enable device at the rail
Nsp_b2 spb2 gpb2 vdd vdd pmos_slvt l=20n nfin=6 $ switch: 1113 ohm at tt, 24 % of the slice
Rp_b2 spb2 pad {3550.2*rfac} $ slice resistor, 4725.0 ohm slice minus switch
Np_b2f mnb2 pdb2 vdd vdd pmos_slvt l=20n nfin=2 $ NOR2 enable device at the rail; 2x for the stack
Np_b2y gnb2 xb mnb2 vdd pmos_slvt l=20n nfin=2 $ NOR2 data device at the output
Nn_b2y gnb2 xb vss vss nmos_slvt l=20n nfin=1 $ NOR2 pull-down of the switch gate (switch off), FO 1.3
Nn_b2f gnb2 pdb2 vss vss nmos_slvt l=20n nfin=1 $ NOR2 enable leg
Nsn_b2 snb2 gnb2 vss vss nmos_slvt l=20n nfin=4 $ switch: 1258 ohm at tt, 27 % of the slice
Rn_b2 snb2 pad {3406.1*rfac} $ slice resistor, 4725.0 ohm slice minus switch
Cw_gpb2 gpb2 vss {cwire*cfac}
Cw_mpb2 mpb2 vss {cwire*cfac}
Cw_spb2 spb2 vss {cwire*cfac}
Cw_mnb2 mnb2 vss {cwire*cfac}
Cw_gnb2 gnb2 vss {cwire*cfac}
Cw_snb2 snb2 vss {cwire*cfac}
* slice b3: 8 LSB
Np_b3x gpb3 xb vdd vdd pmos_slvt l=20n nfin=2 $ NAND2 pull-up of the switch gate (switch off), FO 2.0
Np_b3e gpb3 pu3 vdd vdd pmos_slvt l=20n nfin=2 $ NAND2 enable leg
Nn_b3x gpb3 xb mpb3 vss nmos_slvt l=20n nfin=4 $ NAND2 data device at the output for speed; 2x for the stack
Nn_b3e mpb3 pu3 vss vss nmos_slvt l=20n nfin=4 $ NAND2 enable device at the rail
Nsp_b3 spb3 gpb3 vdd vdd pmos_slvt l=20n nfin=12 $ switch: 557 ohm at tt, 24 % of the slice
Rp_b3 spb3 pad {1775.1*rfac} $ slice resistor, 2362.5 ohm slice minus switch
Np_b3f mnb3 pdb3 vdd vdd pmos_slvt l=20n nfin=2 $ NOR2 enable device at the rail; 2x for the stack
Np_b3y gnb3 xb mnb3 vdd pmos_slvt l=20n nfin=2 $ NOR2 data device at the output
Nn_b3y gnb3 xb vss vss nmos_slvt l=20n nfin=1 $ NOR2 pull-down of the switch gate (switch off), FO 2.7
Nn_b3f gnb3 pdb3 vss vss nmos_slvt l=20n nfin=1 $ NOR2 enable leg
Nsn_b3 snb3 gnb3 vss vss nmos_slvt l=20n nfin=8 $ switch: 629 ohm at tt, 27 % of the slice
Rn_b3 snb3 pad {1703.0*rfac} $ slice resistor, 2362.5 ohm slice minus switch
Cw_gpb3 gpb3 vss {cwire*cfac}
Cw_mpb3 mpb3 vss {cwire*cfac}
Cw_spb3 spb3 vss {cwire*cfac}
Cw_mnb3 mnb3 vss {cwire*cfac}
Cw_gnb3 gnb3 vss {cwire*cfac}
Cw_snb3 snb3 vss {cwire*cfac}
* slice b4: 16 LSB
Np_b4x gpb4 xb vdd vdd pmos_slvt l=20n nfin=3 $ NAND2 pull-up of the switch gate (switch off), FO 2.7
Np_b4e gpb4 pu4 vdd vdd pmos_slvt l=20n nfin=3 $ NAND2 enable leg
Nn_b4x gpb4 xb mpb4 vss nmos_slvt l=20n nfin=6 $ NAND2 data device at the output for speed; 2x for the stack
Nn_b4e mpb4 pu4 vss vss nmos_slvt l=20n nfin=6 $ NAND2 enable device at the rail
Nsp_b4 spb4 gpb4 vdd vdd pmos_slvt l=20n nfin=24 $ switch: 278 ohm at tt, 24 % of the slice
Rp_b4 spb4 pad {887.6*rfac} $ slice resistor, 1181.2 ohm slice minus switch
Np_b4f mnb4 pdb4 vdd vdd pmos_slvt l=20n nfin=4 $ NOR2 enable device at the rail; 2x for the stack
Np_b4y gnb4 xb mnb4 vdd pmos_slvt l=20n nfin=4 $ NOR2 data device at the output
Nn_b4y gnb4 xb vss vss nmos_slvt l=20n nfin=2 $ NOR2 pull-down of the switch gate (switch off), FO 2.7
Nn_b4f gnb4 pdb4 vss vss nmos_slvt l=20n nfin=2 $ NOR2 enable leg
Nsn_b4 snb4 gnb4 vss vss nmos_slvt l=20n nfin=16 $ switch: 314 ohm at tt, 27 % of the slice
Rn_b4 snb4 pad {851.5*rfac} $ slice resistor, 1181.2 ohm slice minus switch
Cw_gpb4 gpb4 vss {cwire*cfac}
Cw_mpb4 mpb4 vss {cwire*cfac}
Cw_spb4 spb4 vss {cwire*cfac}
Cw_mnb4 mnb4 vss {cwire*cfac}
Cw_gnb4 gnb4 vss {cwire*cfac}
Cw_snb4 snb4 vss {cwire*cfac}
* slice b5: 32 LSB
Np_b5x gpb5 xb vdd vdd pmos_slvt l=20n nfin=6 $ NAND2 pull-up of the switch gate (switch off), FO 2.7
Np_b5e gpb5 pu5 vdd vdd pmos_slvt l=20n nfin=6 $ NAND2 enable leg
Nn_b5x gpb5 xb mpb5 vss nmos_slvt l=20n nfin=12 $ NAND2 data device at the output for speed; 2x for the stack
Nn_b5e mpb5 pu5 vss vss nmos_slvt l=20n nfin=12 $ NAND2 enable device at the rail
Nsp_b5 spb5 gpb5 vdd vdd pmos_slvt l=20n nfin=48 $ switch: 139 ohm at tt, 24 % of the slice
Rp_b5 spb5 pad {443.8*rfac} $ slice resistor, 590.6 ohm slice minus switch
Np_b5f mnb5 pdb5 vdd vdd pmos_slvt l=20n nfin=8 $ NOR2 enable device at the rail; 2x for the stack
Np_b5y gnb5 xb mnb5 vdd pmos_slvt l=20n nfin=8 $ NOR2 data device at the output
Nn_b5y gnb5 xb vss vss nmos_slvt l=20n nfin=4 $ NOR2 pull-down of the switch gate (switch off), FO 2.7
Nn_b5f gnb5 pdb5 vss vss nmos_slvt l=20n nfin=4 $ NOR2 enable leg
Nsn_b5 snb5 gnb5 vss vss nmos_slvt l=20n nfin=32 $ switch: 157 ohm at tt, 27 % of the slice
Rn_b5 snb5 pad {425.8*rfac} $ slice resistor, 590.6 ohm slice minus switch
Cw_gpb5 gpb5 vss {cwire*cfac}
Cw_mpb5 mpb5 vss {cwire*cfac}
Cw_spb5 spb5 vss {cwire*cfac}
Cw_mnb5 mnb5 vss {cwire*cfac}
Cw_gnb5 gnb5 vss {cwire*cfac}
Cw_snb5 snb5 vss {cwire*cfac}
* slice bbase: base 52 LSB, always on
Np_bbasex gpbbase xb vdd vdd pmos_slvt l=20n nfin=10 $ NAND2 pull-up of the switch gate (switch off), FO 2.6
Np_bbasee gpbbase vdd vdd vdd pmos_slvt l=20n nfin=10 $ NAND2 enable leg
Nn_bbasex gpbbase xb mpbbase vss nmos_slvt l=20n nfin=20 $ NAND2 data device at the output for speed; 2x for the stack
Nn_bbasee mpbbase vdd vss vss nmos_slvt l=20n nfin=20 $ NAND2 enable device at the rail
Nsp_bbase spbbase gpbbase vdd vdd pmos_slvt l=20n nfin=78 $ switch: 86 ohm at tt, 24 % of the slice
Rp_bbase spbbase pad {273.1*rfac} $ slice resistor, 363.5 ohm slice minus switch
Np_bbasef mnbbase vss vdd vdd pmos_slvt l=20n nfin=12 $ NOR2 enable device at the rail; 2x for the stack
Np_bbasey gnbbase xb mnbbase vdd pmos_slvt l=20n nfin=12 $ NOR2 data device at the output
Nn_bbasey gnbbase xb vss vss nmos_slvt l=20n nfin=6 $ NOR2 pull-down of the switch gate (switch off), FO 2.9
Nn_bbasef gnbbase vss vss vss nmos_slvt l=20n nfin=6 $ NOR2 enable leg
Nsn_bbase snbbase gnbbase vss vss nmos_slvt l=20n nfin=52 $ switch: 97 ohm at tt, 27 % of the slice
Rn_bbase snbbase pad {262.0*rfac} $ slice resistor, 363.5 ohm slice minus switch
Cw_gpbbase gpbbase vss {cwire*cfac}
Cw_mpbbase mpbbase vss {cwire*cfac}
Cw_spbbase spbbase vss {cwire*cfac}
Cw_mnbbase mnbbase vss {cwire*cfac}
Cw_gnbbase gnbbase vss {cwire*cfac}
Cw_snbbase snbbase vss {cwire*cfac}
* leg B: gate load on xb = 120 fins
.ends tx_sst
