rx_front bench: the six receive wires through pads and rx_front, PRBS7 codewords at 8 GBd
.include spice/pad.sp
.include spice/rx_term.sp
.include spice/rx_bias.sp
.include spice/rx_mic_ab.sp
.include spice/rx_mic_avg.sp
.include spice/rx_mic_mean.sp
.include spice/lb_sw.sp
.include spice/hier/rx_front.sp

* Subchannel k carries PRBS7 shifted by k UI; UIs 2..128 are checked at mid-UI against the
* comparator equations applied to the pins.

.param kin = {(50 + 50*rfac)/(50*rfac)}
.param vo = 0.1
Vdd vdd 0 {vdd}
* vtt regulator behind its output resistance, with the on-die decoupling
Vtt vtt_reg 0 {vdd/2}
Rtt vtt_reg vtt {0.5*rfac}
Ctt vtt 0 {200p*cfac}
V0 s0 vtt pwl(0 {kin*vo*(0)} 37.5p {kin*vo*(0)} 57.5p {kin*vo*(1/3)} 182.5p {kin*vo*(1/3)}
+ 202.5p {kin*vo*(1/3)} 307.5p {kin*vo*(1/3)} 327.5p {kin*vo*(-1/3)} 432.5p {kin*vo*(-1/3)}
+ 452.5p {kin*vo*(-1/3)} 557.5p {kin*vo*(-1/3)} 577.5p {kin*vo*(-1)} 682.5p {kin*vo*(-1)}
+ 702.5p {kin*vo*(-1)} 807.5p {kin*vo*(-1)} 827.5p {kin*vo*(-1/3)} 932.5p {kin*vo*(-1/3)}
+ 952.5p {kin*vo*(-1)} 1057.5p {kin*vo*(-1)} 1077.5p {kin*vo*(-1/3)} 1182.5p {kin*vo*(-1/3)}
+ 1202.5p {kin*vo*(-1)} 1307.5p {kin*vo*(-1)} 1327.5p {kin*vo*(-1/3)} 1432.5p {kin*vo*(-1/3)}
+ 1452.5p {kin*vo*(-1)} 1557.5p {kin*vo*(-1)} 1577.5p {kin*vo*(-1/3)} 1682.5p {kin*vo*(-1/3)}
+ 1702.5p {kin*vo*(-1/3)} 1807.5p {kin*vo*(-1/3)} 1827.5p {kin*vo*(-1/3)} 1932.5p {kin*vo*(-1/3)}
+ 1952.5p {kin*vo*(-1/3)} 2057.5p {kin*vo*(-1/3)} 2077.5p {kin*vo*(-1/3)} 2182.5p {kin*vo*(-1/3)}
+ 2202.5p {kin*vo*(-1/3)} 2307.5p {kin*vo*(-1/3)} 2327.5p {kin*vo*(-1/3)} 2432.5p {kin*vo*(-1/3)}
+ 2452.5p {kin*vo*(-1)} 2557.5p {kin*vo*(-1)} 2577.5p {kin*vo*(1/3)} 2682.5p {kin*vo*(1/3)}
+ 2702.5p {kin*vo*(-1)} 2807.5p {kin*vo*(-1)} 2827.5p {kin*vo*(1/3)} 2932.5p {kin*vo*(1/3)}
+ 2952.5p {kin*vo*(-1)} 3057.5p {kin*vo*(-1)} 3077.5p {kin*vo*(1/3)} 3182.5p {kin*vo*(1/3)}
+ 3202.5p {kin*vo*(-1/3)} 3307.5p {kin*vo*(-1/3)} 3327.5p {kin*vo*(1/3)} 3432.5p {kin*vo*(1/3)}
+ 3452.5p {kin*vo*(1/3)} 3557.5p {kin*vo*(1/3)} 3577.5p {kin*vo*(1/3)} 3682.5p {kin*vo*(1/3)}
+ 3702.5p {kin*vo*(1/3)} 3807.5p {kin*vo*(1/3)} 3827.5p {kin*vo*(1/3)} 3932.5p {kin*vo*(1/3)}
+ 3952.5p {kin*vo*(-1/3)} 4057.5p {kin*vo*(-1/3)} 4077.5p {kin*vo*(-1/3)} 4182.5p {kin*vo*(-1/3)}
+ 4202.5p {kin*vo*(-1)} 4307.5p {kin*vo*(-1)} 4327.5p {kin*vo*(1/3)} 4432.5p {kin*vo*(1/3)}
+ 4452.5p {kin*vo*(-1)} 4557.5p {kin*vo*(-1)} 4577.5p {kin*vo*(1/3)} 4682.5p {kin*vo*(1/3)}
+ 4702.5p {kin*vo*(-1/3)} 4807.5p {kin*vo*(-1/3)} 4827.5p {kin*vo*(1/3)} 4932.5p {kin*vo*(1/3)}
+ 4952.5p {kin*vo*(-1/3)} 5057.5p {kin*vo*(-1/3)} 5077.5p {kin*vo*(1/3)} 5182.5p {kin*vo*(1/3)}
+ 5202.5p {kin*vo*(1/3)} 5307.5p {kin*vo*(1/3)} 5327.5p {kin*vo*(1/3)} 5432.5p {kin*vo*(1/3)}
+ 5452.5p {kin*vo*(-1/3)} 5557.5p {kin*vo*(-1/3)} 5577.5p {kin*vo*(1)} 5682.5p {kin*vo*(1)}
+ 5702.5p {kin*vo*(-1/3)} 5807.5p {kin*vo*(-1/3)} 5827.5p {kin*vo*(1)} 5932.5p {kin*vo*(1)}
+ 5952.5p {kin*vo*(-1)} 6057.5p {kin*vo*(-1)} 6077.5p {kin*vo*(1/3)} 6182.5p {kin*vo*(1/3)}
+ 6202.5p {kin*vo*(-1/3)} 6307.5p {kin*vo*(-1/3)} 6327.5p {kin*vo*(1/3)} 6432.5p {kin*vo*(1/3)}
+ 6452.5p {kin*vo*(1/3)} 6557.5p {kin*vo*(1/3)} 6577.5p {kin*vo*(1/3)} 6682.5p {kin*vo*(1/3)}
+ 6702.5p {kin*vo*(1)} 6807.5p {kin*vo*(1)} 6827.5p {kin*vo*(1/3)} 6932.5p {kin*vo*(1/3)}
+ 6952.5p {kin*vo*(1)} 7057.5p {kin*vo*(1)} 7077.5p {kin*vo*(-1/3)} 7182.5p {kin*vo*(-1/3)}
+ 7202.5p {kin*vo*(1/3)} 7307.5p {kin*vo*(1/3)} 7327.5p {kin*vo*(-1)} 7432.5p {kin*vo*(-1)}
+ 7452.5p {kin*vo*(-1/3)} 7557.5p {kin*vo*(-1/3)} 7577.5p {kin*vo*(-1/3)} 7682.5p {kin*vo*(-1/3)}
+ 7702.5p {kin*vo*(-1/3)} 7807.5p {kin*vo*(-1/3)} 7827.5p {kin*vo*(1/3)} 7932.5p {kin*vo*(1/3)}
+ 7952.5p {kin*vo*(-1/3)} 8057.5p {kin*vo*(-1/3)} 8077.5p {kin*vo*(1/3)} 8182.5p {kin*vo*(1/3)}
+ 8202.5p {kin*vo*(-1/3)} 8307.5p {kin*vo*(-1/3)} 8327.5p {kin*vo*(1/3)} 8432.5p {kin*vo*(1/3)}
+ 8452.5p {kin*vo*(-1)} 8557.5p {kin*vo*(-1)} 8577.5p {kin*vo*(-1/3)} 8682.5p {kin*vo*(-1/3)}
+ 8702.5p {kin*vo*(-1/3)} 8807.5p {kin*vo*(-1/3)} 8827.5p {kin*vo*(-1/3)} 8932.5p {kin*vo*(-1/3)}
+ 8952.5p {kin*vo*(-1/3)} 9057.5p {kin*vo*(-1/3)} 9077.5p {kin*vo*(-1/3)} 9182.5p {kin*vo*(-1/3)}
+ 9202.5p {kin*vo*(1/3)} 9307.5p {kin*vo*(1/3)} 9327.5p {kin*vo*(-1/3)} 9432.5p {kin*vo*(-1/3)}
+ 9452.5p {kin*vo*(1/3)} 9557.5p {kin*vo*(1/3)} 9577.5p {kin*vo*(1/3)} 9682.5p {kin*vo*(1/3)}
+ 9702.5p {kin*vo*(1/3)} 9807.5p {kin*vo*(1/3)} 9827.5p {kin*vo*(1/3)} 9932.5p {kin*vo*(1/3)}
+ 9952.5p {kin*vo*(-1/3)} 10057.5p {kin*vo*(-1/3)} 10077.5p {kin*vo*(1)} 10182.5p {kin*vo*(1)}
+ 10202.5p {kin*vo*(-1/3)} 10307.5p {kin*vo*(-1/3)} 10327.5p {kin*vo*(1/3)} 10432.5p {kin*vo*(1/3)}
+ 10452.5p {kin*vo*(1/3)} 10557.5p {kin*vo*(1/3)} 10577.5p {kin*vo*(1/3)} 10682.5p {kin*vo*(1/3)}
+ 10702.5p {kin*vo*(1)} 10807.5p {kin*vo*(1)} 10827.5p {kin*vo*(1/3)} 10932.5p {kin*vo*(1/3)}
+ 10952.5p {kin*vo*(1/3)} 11057.5p {kin*vo*(1/3)} 11077.5p {kin*vo*(1)} 11182.5p {kin*vo*(1)}
+ 11202.5p {kin*vo*(1/3)} 11307.5p {kin*vo*(1/3)} 11327.5p {kin*vo*(1/3)} 11432.5p {kin*vo*(1/3)}
+ 11452.5p {kin*vo*(-1/3)} 11557.5p {kin*vo*(-1/3)} 11577.5p {kin*vo*(-1/3)} 11682.5p {kin*vo*(-1/3)}
+ 11702.5p {kin*vo*(1/3)} 11807.5p {kin*vo*(1/3)} 11827.5p {kin*vo*(-1/3)} 11932.5p {kin*vo*(-1/3)}
+ 11952.5p {kin*vo*(-1/3)} 12057.5p {kin*vo*(-1/3)} 12077.5p {kin*vo*(1/3)} 12182.5p {kin*vo*(1/3)}
+ 12202.5p {kin*vo*(-1/3)} 12307.5p {kin*vo*(-1/3)} 12327.5p {kin*vo*(1/3)} 12432.5p {kin*vo*(1/3)}
+ 12452.5p {kin*vo*(-1/3)} 12557.5p {kin*vo*(-1/3)} 12577.5p {kin*vo*(-1/3)} 12682.5p {kin*vo*(-1/3)}
+ 12702.5p {kin*vo*(1/3)} 12807.5p {kin*vo*(1/3)} 12827.5p {kin*vo*(-1/3)} 12932.5p {kin*vo*(-1/3)}
+ 12952.5p {kin*vo*(1)} 13057.5p {kin*vo*(1)} 13077.5p {kin*vo*(-1/3)} 13182.5p {kin*vo*(-1/3)}
+ 13202.5p {kin*vo*(1)} 13307.5p {kin*vo*(1)} 13327.5p {kin*vo*(1/3)} 13432.5p {kin*vo*(1/3)}
+ 13452.5p {kin*vo*(1)} 13557.5p {kin*vo*(1)} 13577.5p {kin*vo*(-1/3)} 13682.5p {kin*vo*(-1/3)}
+ 13702.5p {kin*vo*(1/3)} 13807.5p {kin*vo*(1/3)} 13827.5p {kin*vo*(1/3)} 13932.5p {kin*vo*(1/3)}
+ 13952.5p {kin*vo*(1/3)} 14057.5p {kin*vo*(1/3)} 14077.5p {kin*vo*(-1/3)} 14182.5p {kin*vo*(-1/3)}
+ 14202.5p {kin*vo*(-1/3)} 14307.5p {kin*vo*(-1/3)} 14327.5p {kin*vo*(1/3)} 14432.5p {kin*vo*(1/3)}
+ 14452.5p {kin*vo*(-1/3)} 14557.5p {kin*vo*(-1/3)} 14577.5p {kin*vo*(1/3)} 14682.5p {kin*vo*(1/3)}
+ 14702.5p {kin*vo*(-1)} 14807.5p {kin*vo*(-1)} 14827.5p {kin*vo*(1)} 14932.5p {kin*vo*(1)}
+ 14952.5p {kin*vo*(-1)} 15057.5p {kin*vo*(-1)} 15077.5p {kin*vo*(1)} 15182.5p {kin*vo*(1)}
+ 15202.5p {kin*vo*(-1/3)} 15307.5p {kin*vo*(-1/3)} 15327.5p {kin*vo*(1)} 15432.5p {kin*vo*(1)}
+ 15452.5p {kin*vo*(1/3)} 15557.5p {kin*vo*(1/3)} 15577.5p {kin*vo*(1)} 15682.5p {kin*vo*(1)}
+ 15702.5p {kin*vo*(1)} 15807.5p {kin*vo*(1)} 15827.5p {kin*vo*(1)} 15932.5p {kin*vo*(1)}
+ 15952.5p {kin*vo*(1/3)} 16057.5p {kin*vo*(1/3)} 16077.5p {kin*vo*(1/3)})
V1 s1 vtt pwl(0 {kin*vo*(0)} 37.5p {kin*vo*(0)} 57.5p {kin*vo*(1)} 182.5p {kin*vo*(1)}
+ 202.5p {kin*vo*(1)} 307.5p {kin*vo*(1)} 327.5p {kin*vo*(1/3)} 432.5p {kin*vo*(1/3)}
+ 452.5p {kin*vo*(1/3)} 557.5p {kin*vo*(1/3)} 577.5p {kin*vo*(-1/3)} 682.5p {kin*vo*(-1/3)}
+ 702.5p {kin*vo*(-1/3)} 807.5p {kin*vo*(-1/3)} 827.5p {kin*vo*(-1)} 932.5p {kin*vo*(-1)}
+ 952.5p {kin*vo*(-1/3)} 1057.5p {kin*vo*(-1/3)} 1077.5p {kin*vo*(1/3)} 1182.5p {kin*vo*(1/3)}
+ 1202.5p {kin*vo*(-1/3)} 1307.5p {kin*vo*(-1/3)} 1327.5p {kin*vo*(1/3)} 1432.5p {kin*vo*(1/3)}
+ 1452.5p {kin*vo*(-1/3)} 1557.5p {kin*vo*(-1/3)} 1577.5p {kin*vo*(-1)} 1682.5p {kin*vo*(-1)}
+ 1702.5p {kin*vo*(-1)} 1807.5p {kin*vo*(-1)} 1827.5p {kin*vo*(1/3)} 1932.5p {kin*vo*(1/3)}
+ 1952.5p {kin*vo*(1/3)} 2057.5p {kin*vo*(1/3)} 2077.5p {kin*vo*(1/3)} 2182.5p {kin*vo*(1/3)}
+ 2202.5p {kin*vo*(1/3)} 2307.5p {kin*vo*(1/3)} 2327.5p {kin*vo*(-1)} 2432.5p {kin*vo*(-1)}
+ 2452.5p {kin*vo*(-1/3)} 2557.5p {kin*vo*(-1/3)} 2577.5p {kin*vo*(-1/3)} 2682.5p {kin*vo*(-1/3)}
+ 2702.5p {kin*vo*(-1/3)} 2807.5p {kin*vo*(-1/3)} 2827.5p {kin*vo*(1)} 2932.5p {kin*vo*(1)}
+ 2952.5p {kin*vo*(-1/3)} 3057.5p {kin*vo*(-1/3)} 3077.5p {kin*vo*(-1/3)} 3182.5p {kin*vo*(-1/3)}
+ 3202.5p {kin*vo*(-1)} 3307.5p {kin*vo*(-1)} 3327.5p {kin*vo*(-1/3)} 3432.5p {kin*vo*(-1/3)}
+ 3452.5p {kin*vo*(-1/3)} 3557.5p {kin*vo*(-1/3)} 3577.5p {kin*vo*(1)} 3682.5p {kin*vo*(1)}
+ 3702.5p {kin*vo*(1)} 3807.5p {kin*vo*(1)} 3827.5p {kin*vo*(-1/3)} 3932.5p {kin*vo*(-1/3)}
+ 3952.5p {kin*vo*(1/3)} 4057.5p {kin*vo*(1/3)} 4077.5p {kin*vo*(1/3)} 4182.5p {kin*vo*(1/3)}
+ 4202.5p {kin*vo*(-1/3)} 4307.5p {kin*vo*(-1/3)} 4327.5p {kin*vo*(-1/3)} 4432.5p {kin*vo*(-1/3)}
+ 4452.5p {kin*vo*(-1/3)} 4557.5p {kin*vo*(-1/3)} 4577.5p {kin*vo*(-1/3)} 4682.5p {kin*vo*(-1/3)}
+ 4702.5p {kin*vo*(-1)} 4807.5p {kin*vo*(-1)} 4827.5p {kin*vo*(1)} 4932.5p {kin*vo*(1)}
+ 4952.5p {kin*vo*(1/3)} 5057.5p {kin*vo*(1/3)} 5077.5p {kin*vo*(-1/3)} 5182.5p {kin*vo*(-1/3)}
+ 5202.5p {kin*vo*(-1/3)} 5307.5p {kin*vo*(-1/3)} 5327.5p {kin*vo*(-1/3)} 5432.5p {kin*vo*(-1/3)}
+ 5452.5p {kin*vo*(1/3)} 5557.5p {kin*vo*(1/3)} 5577.5p {kin*vo*(1/3)} 5682.5p {kin*vo*(1/3)}
+ 5702.5p {kin*vo*(1/3)} 5807.5p {kin*vo*(1/3)} 5827.5p {kin*vo*(1/3)} 5932.5p {kin*vo*(1/3)}
+ 5952.5p {kin*vo*(-1/3)} 6057.5p {kin*vo*(-1/3)} 6077.5p {kin*vo*(1)} 6182.5p {kin*vo*(1)}
+ 6202.5p {kin*vo*(-1)} 6307.5p {kin*vo*(-1)} 6327.5p {kin*vo*(-1/3)} 6432.5p {kin*vo*(-1/3)}
+ 6452.5p {kin*vo*(-1/3)} 6557.5p {kin*vo*(-1/3)} 6577.5p {kin*vo*(-1/3)} 6682.5p {kin*vo*(-1/3)}
+ 6702.5p {kin*vo*(1/3)} 6807.5p {kin*vo*(1/3)} 6827.5p {kin*vo*(1)} 6932.5p {kin*vo*(1)}
+ 6952.5p {kin*vo*(1/3)} 7057.5p {kin*vo*(1/3)} 7077.5p {kin*vo*(1/3)} 7182.5p {kin*vo*(1/3)}
+ 7202.5p {kin*vo*(1)} 7307.5p {kin*vo*(1)} 7327.5p {kin*vo*(-1/3)} 7432.5p {kin*vo*(-1/3)}
+ 7452.5p {kin*vo*(1/3)} 7557.5p {kin*vo*(1/3)} 7577.5p {kin*vo*(-1)} 7682.5p {kin*vo*(-1)}
+ 7702.5p {kin*vo*(-1)} 7807.5p {kin*vo*(-1)} 7827.5p {kin*vo*(-1/3)} 7932.5p {kin*vo*(-1/3)}
+ 7952.5p {kin*vo*(1/3)} 8057.5p {kin*vo*(1/3)} 8077.5p {kin*vo*(1)} 8182.5p {kin*vo*(1)}
+ 8202.5p {kin*vo*(1/3)} 8307.5p {kin*vo*(1/3)} 8327.5p {kin*vo*(-1/3)} 8432.5p {kin*vo*(-1/3)}
+ 8452.5p {kin*vo*(-1/3)} 8557.5p {kin*vo*(-1/3)} 8577.5p {kin*vo*(1/3)} 8682.5p {kin*vo*(1/3)}
+ 8702.5p {kin*vo*(-1)} 8807.5p {kin*vo*(-1)} 8827.5p {kin*vo*(1/3)} 8932.5p {kin*vo*(1/3)}
+ 8952.5p {kin*vo*(1/3)} 9057.5p {kin*vo*(1/3)} 9077.5p {kin*vo*(-1)} 9182.5p {kin*vo*(-1)}
+ 9202.5p {kin*vo*(-1/3)} 9307.5p {kin*vo*(-1/3)} 9327.5p {kin*vo*(1/3)} 9432.5p {kin*vo*(1/3)}
+ 9452.5p {kin*vo*(-1/3)} 9557.5p {kin*vo*(-1/3)} 9577.5p {kin*vo*(-1/3)} 9682.5p {kin*vo*(-1/3)}
+ 9702.5p {kin*vo*(1)} 9807.5p {kin*vo*(1)} 9827.5p {kin*vo*(-1/3)} 9932.5p {kin*vo*(-1/3)}
+ 9952.5p {kin*vo*(1/3)} 10057.5p {kin*vo*(1/3)} 10077.5p {kin*vo*(1/3)} 10182.5p {kin*vo*(1/3)}
+ 10202.5p {kin*vo*(-1)} 10307.5p {kin*vo*(-1)} 10327.5p {kin*vo*(1)} 10432.5p {kin*vo*(1)}
+ 10452.5p {kin*vo*(-1/3)} 10557.5p {kin*vo*(-1/3)} 10577.5p {kin*vo*(-1/3)} 10682.5p {kin*vo*(-1/3)}
+ 10702.5p {kin*vo*(1/3)} 10807.5p {kin*vo*(1/3)} 10827.5p {kin*vo*(-1/3)} 10932.5p {kin*vo*(-1/3)}
+ 10952.5p {kin*vo*(1)} 11057.5p {kin*vo*(1)} 11077.5p {kin*vo*(1/3)} 11182.5p {kin*vo*(1/3)}
+ 11202.5p {kin*vo*(-1/3)} 11307.5p {kin*vo*(-1/3)} 11327.5p {kin*vo*(1)} 11432.5p {kin*vo*(1)}
+ 11452.5p {kin*vo*(1/3)} 11557.5p {kin*vo*(1/3)} 11577.5p {kin*vo*(1/3)} 11682.5p {kin*vo*(1/3)}
+ 11702.5p {kin*vo*(-1/3)} 11807.5p {kin*vo*(-1/3)} 11827.5p {kin*vo*(-1)} 11932.5p {kin*vo*(-1)}
+ 11952.5p {kin*vo*(1/3)} 12057.5p {kin*vo*(1/3)} 12077.5p {kin*vo*(-1/3)} 12182.5p {kin*vo*(-1/3)}
+ 12202.5p {kin*vo*(1/3)} 12307.5p {kin*vo*(1/3)} 12327.5p {kin*vo*(1)} 12432.5p {kin*vo*(1)}
+ 12452.5p {kin*vo*(-1)} 12557.5p {kin*vo*(-1)} 12577.5p {kin*vo*(1/3)} 12682.5p {kin*vo*(1/3)}
+ 12702.5p {kin*vo*(-1/3)} 12807.5p {kin*vo*(-1/3)} 12827.5p {kin*vo*(-1)} 12932.5p {kin*vo*(-1)}
+ 12952.5p {kin*vo*(1/3)} 13057.5p {kin*vo*(1/3)} 13077.5p {kin*vo*(1/3)} 13182.5p {kin*vo*(1/3)}
+ 13202.5p {kin*vo*(1/3)} 13307.5p {kin*vo*(1/3)} 13327.5p {kin*vo*(-1/3)} 13432.5p {kin*vo*(-1/3)}
+ 13452.5p {kin*vo*(1/3)} 13557.5p {kin*vo*(1/3)} 13577.5p {kin*vo*(1/3)} 13682.5p {kin*vo*(1/3)}
+ 13702.5p {kin*vo*(1)} 13807.5p {kin*vo*(1)} 13827.5p {kin*vo*(-1/3)} 13932.5p {kin*vo*(-1/3)}
+ 13952.5p {kin*vo*(-1/3)} 14057.5p {kin*vo*(-1/3)} 14077.5p {kin*vo*(1/3)} 14182.5p {kin*vo*(1/3)}
+ 14202.5p {kin*vo*(1/3)} 14307.5p {kin*vo*(1/3)} 14327.5p {kin*vo*(-1/3)} 14432.5p {kin*vo*(-1/3)}
+ 14452.5p {kin*vo*(1/3)} 14557.5p {kin*vo*(1/3)} 14577.5p {kin*vo*(-1/3)} 14682.5p {kin*vo*(-1/3)}
+ 14702.5p {kin*vo*(-1/3)} 14807.5p {kin*vo*(-1/3)} 14827.5p {kin*vo*(1/3)} 14932.5p {kin*vo*(1/3)}
+ 14952.5p {kin*vo*(-1/3)} 15057.5p {kin*vo*(-1/3)} 15077.5p {kin*vo*(1/3)} 15182.5p {kin*vo*(1/3)}
+ 15202.5p {kin*vo*(-1)} 15307.5p {kin*vo*(-1)} 15327.5p {kin*vo*(1/3)} 15432.5p {kin*vo*(1/3)}
+ 15452.5p {kin*vo*(-1/3)} 15557.5p {kin*vo*(-1/3)} 15577.5p {kin*vo*(1/3)} 15682.5p {kin*vo*(1/3)}
+ 15702.5p {kin*vo*(1/3)} 15807.5p {kin*vo*(1/3)} 15827.5p {kin*vo*(1/3)} 15932.5p {kin*vo*(1/3)}
+ 15952.5p {kin*vo*(1)} 16057.5p {kin*vo*(1)} 16077.5p {kin*vo*(1)})
V2 s2 vtt pwl(0 {kin*vo*(0)} 37.5p {kin*vo*(0)} 57.5p {kin*vo*(-1/3)}
+ 182.5p {kin*vo*(-1/3)} 202.5p {kin*vo*(-1/3)} 307.5p {kin*vo*(-1/3)} 327.5p {kin*vo*(1)}
+ 432.5p {kin*vo*(1)} 452.5p {kin*vo*(1)} 557.5p {kin*vo*(1)} 577.5p {kin*vo*(1/3)}
+ 682.5p {kin*vo*(1/3)} 702.5p {kin*vo*(1/3)} 807.5p {kin*vo*(1/3)} 827.5p {kin*vo*(1/3)}
+ 932.5p {kin*vo*(1/3)} 952.5p {kin*vo*(1/3)} 1057.5p {kin*vo*(1/3)} 1077.5p {kin*vo*(-1)}
+ 1182.5p {kin*vo*(-1)} 1202.5p {kin*vo*(1/3)} 1307.5p {kin*vo*(1/3)} 1327.5p {kin*vo*(1)}
+ 1432.5p {kin*vo*(1)} 1452.5p {kin*vo*(1/3)} 1557.5p {kin*vo*(1/3)} 1577.5p {kin*vo*(1/3)}
+ 1682.5p {kin*vo*(1/3)} 1702.5p {kin*vo*(1/3)} 1807.5p {kin*vo*(1/3)} 1827.5p {kin*vo*(-1)}
+ 1932.5p {kin*vo*(-1)} 1952.5p {kin*vo*(-1)} 2057.5p {kin*vo*(-1)} 2077.5p {kin*vo*(1)}
+ 2182.5p {kin*vo*(1)} 2202.5p {kin*vo*(1)} 2307.5p {kin*vo*(1)} 2327.5p {kin*vo*(1/3)}
+ 2432.5p {kin*vo*(1/3)} 2452.5p {kin*vo*(1/3)} 2557.5p {kin*vo*(1/3)} 2577.5p {kin*vo*(-1)}
+ 2682.5p {kin*vo*(-1)} 2702.5p {kin*vo*(1/3)} 2807.5p {kin*vo*(1/3)} 2827.5p {kin*vo*(-1/3)}
+ 2932.5p {kin*vo*(-1/3)} 2952.5p {kin*vo*(1/3)} 3057.5p {kin*vo*(1/3)} 3077.5p {kin*vo*(1)}
+ 3182.5p {kin*vo*(1)} 3202.5p {kin*vo*(1/3)} 3307.5p {kin*vo*(1/3)} 3327.5p {kin*vo*(-1)}
+ 3432.5p {kin*vo*(-1)} 3452.5p {kin*vo*(-1)} 3557.5p {kin*vo*(-1)} 3577.5p {kin*vo*(-1/3)}
+ 3682.5p {kin*vo*(-1/3)} 3702.5p {kin*vo*(-1/3)} 3807.5p {kin*vo*(-1/3)} 3827.5p {kin*vo*(1)}
+ 3932.5p {kin*vo*(1)} 3952.5p {kin*vo*(1)} 4057.5p {kin*vo*(1)} 4077.5p {kin*vo*(-1)}
+ 4182.5p {kin*vo*(-1)} 4202.5p {kin*vo*(1/3)} 4307.5p {kin*vo*(1/3)} 4327.5p {kin*vo*(1)}
+ 4432.5p {kin*vo*(1)} 4452.5p {kin*vo*(1/3)} 4557.5p {kin*vo*(1/3)} 4577.5p {kin*vo*(-1)}
+ 4682.5p {kin*vo*(-1)} 4702.5p {kin*vo*(1/3)} 4807.5p {kin*vo*(1/3)} 4827.5p {kin*vo*(-1/3)}
+ 4932.5p {kin*vo*(-1/3)} 4952.5p {kin*vo*(-1)} 5057.5p {kin*vo*(-1)} 5077.5p {kin*vo*(1)}
+ 5182.5p {kin*vo*(1)} 5202.5p {kin*vo*(1)} 5307.5p {kin*vo*(1)} 5327.5p {kin*vo*(-1)}
+ 5432.5p {kin*vo*(-1)} 5452.5p {kin*vo*(-1)} 5557.5p {kin*vo*(-1)} 5577.5p {kin*vo*(-1/3)}
+ 5682.5p {kin*vo*(-1/3)} 5702.5p {kin*vo*(1)} 5807.5p {kin*vo*(1)} 5827.5p {kin*vo*(-1/3)}
+ 5932.5p {kin*vo*(-1/3)} 5952.5p {kin*vo*(1/3)} 6057.5p {kin*vo*(1/3)} 6077.5p {kin*vo*(-1/3)}
+ 6182.5p {kin*vo*(-1/3)} 6202.5p {kin*vo*(1/3)} 6307.5p {kin*vo*(1/3)} 6327.5p {kin*vo*(1)}
+ 6432.5p {kin*vo*(1)} 6452.5p {kin*vo*(-1)} 6557.5p {kin*vo*(-1)} 6577.5p {kin*vo*(-1)}
+ 6682.5p {kin*vo*(-1)} 6702.5p {kin*vo*(-1/3)} 6807.5p {kin*vo*(-1/3)} 6827.5p {kin*vo*(-1/3)}
+ 6932.5p {kin*vo*(-1/3)} 6952.5p {kin*vo*(-1/3)} 7057.5p {kin*vo*(-1/3)} 7077.5p {kin*vo*(1)}
+ 7182.5p {kin*vo*(1)} 7202.5p {kin*vo*(-1/3)} 7307.5p {kin*vo*(-1/3)} 7327.5p {kin*vo*(1/3)}
+ 7432.5p {kin*vo*(1/3)} 7452.5p {kin*vo*(1)} 7557.5p {kin*vo*(1)} 7577.5p {kin*vo*(1/3)}
+ 7682.5p {kin*vo*(1/3)} 7702.5p {kin*vo*(1/3)} 7807.5p {kin*vo*(1/3)} 7827.5p {kin*vo*(-1)}
+ 7932.5p {kin*vo*(-1)} 7952.5p {kin*vo*(-1)} 8057.5p {kin*vo*(-1)} 8077.5p {kin*vo*(-1/3)}
+ 8182.5p {kin*vo*(-1/3)} 8202.5p {kin*vo*(1)} 8307.5p {kin*vo*(1)} 8327.5p {kin*vo*(1)}
+ 8432.5p {kin*vo*(1)} 8452.5p {kin*vo*(1/3)} 8557.5p {kin*vo*(1/3)} 8577.5p {kin*vo*(-1)}
+ 8682.5p {kin*vo*(-1)} 8702.5p {kin*vo*(1/3)} 8807.5p {kin*vo*(1/3)} 8827.5p {kin*vo*(1)}
+ 8932.5p {kin*vo*(1)} 8952.5p {kin*vo*(-1)} 9057.5p {kin*vo*(-1)} 9077.5p {kin*vo*(1/3)}
+ 9182.5p {kin*vo*(1/3)} 9202.5p {kin*vo*(1)} 9307.5p {kin*vo*(1)} 9327.5p {kin*vo*(-1)}
+ 9432.5p {kin*vo*(-1)} 9452.5p {kin*vo*(-1)} 9557.5p {kin*vo*(-1)} 9577.5p {kin*vo*(1)}
+ 9682.5p {kin*vo*(1)} 9702.5p {kin*vo*(-1/3)} 9807.5p {kin*vo*(-1/3)} 9827.5p {kin*vo*(-1)}
+ 9932.5p {kin*vo*(-1)} 9952.5p {kin*vo*(1)} 10057.5p {kin*vo*(1)} 10077.5p {kin*vo*(-1/3)}
+ 10182.5p {kin*vo*(-1/3)} 10202.5p {kin*vo*(1/3)} 10307.5p {kin*vo*(1/3)} 10327.5p {kin*vo*(-1/3)}
+ 10432.5p {kin*vo*(-1/3)} 10452.5p {kin*vo*(-1)} 10557.5p {kin*vo*(-1)} 10577.5p {kin*vo*(1)}
+ 10682.5p {kin*vo*(1)} 10702.5p {kin*vo*(-1/3)} 10807.5p {kin*vo*(-1/3)} 10827.5p {kin*vo*(-1)}
+ 10932.5p {kin*vo*(-1)} 10952.5p {kin*vo*(-1/3)} 11057.5p {kin*vo*(-1/3)} 11077.5p {kin*vo*(-1/3)}
+ 11182.5p {kin*vo*(-1/3)} 11202.5p {kin*vo*(1)} 11307.5p {kin*vo*(1)} 11327.5p {kin*vo*(-1/3)}
+ 11432.5p {kin*vo*(-1/3)} 11452.5p {kin*vo*(-1)} 11557.5p {kin*vo*(-1)} 11577.5p {kin*vo*(1)}
+ 11682.5p {kin*vo*(1)} 11702.5p {kin*vo*(1)} 11807.5p {kin*vo*(1)} 11827.5p {kin*vo*(1/3)}
+ 11932.5p {kin*vo*(1/3)} 11952.5p {kin*vo*(-1)} 12057.5p {kin*vo*(-1)} 12077.5p {kin*vo*(-1)}
+ 12182.5p {kin*vo*(-1)} 12202.5p {kin*vo*(1)} 12307.5p {kin*vo*(1)} 12327.5p {kin*vo*(-1/3)}
+ 12432.5p {kin*vo*(-1/3)} 12452.5p {kin*vo*(1/3)} 12557.5p {kin*vo*(1/3)} 12577.5p {kin*vo*(1)}
+ 12682.5p {kin*vo*(1)} 12702.5p {kin*vo*(-1)} 12807.5p {kin*vo*(-1)} 12827.5p {kin*vo*(1/3)}
+ 12932.5p {kin*vo*(1/3)} 12952.5p {kin*vo*(-1/3)} 13057.5p {kin*vo*(-1/3)} 13077.5p {kin*vo*(-1)}
+ 13182.5p {kin*vo*(-1)} 13202.5p {kin*vo*(-1/3)} 13307.5p {kin*vo*(-1/3)} 13327.5p {kin*vo*(1)}
+ 13432.5p {kin*vo*(1)} 13452.5p {kin*vo*(-1/3)} 13557.5p {kin*vo*(-1/3)} 13577.5p {kin*vo*(-1)}
+ 13682.5p {kin*vo*(-1)} 13702.5p {kin*vo*(-1/3)} 13807.5p {kin*vo*(-1/3)} 13827.5p {kin*vo*(1)}
+ 13932.5p {kin*vo*(1)} 13952.5p {kin*vo*(1)} 14057.5p {kin*vo*(1)} 14077.5p {kin*vo*(-1)}
+ 14182.5p {kin*vo*(-1)} 14202.5p {kin*vo*(-1)} 14307.5p {kin*vo*(-1)} 14327.5p {kin*vo*(1)}
+ 14432.5p {kin*vo*(1)} 14452.5p {kin*vo*(1)} 14557.5p {kin*vo*(1)} 14577.5p {kin*vo*(-1)}
+ 14682.5p {kin*vo*(-1)} 14702.5p {kin*vo*(1/3)} 14807.5p {kin*vo*(1/3)} 14827.5p {kin*vo*(-1/3)}
+ 14932.5p {kin*vo*(-1/3)} 14952.5p {kin*vo*(1/3)} 15057.5p {kin*vo*(1/3)} 15077.5p {kin*vo*(-1/3)}
+ 15182.5p {kin*vo*(-1/3)} 15202.5p {kin*vo*(1/3)} 15307.5p {kin*vo*(1/3)} 15327.5p {kin*vo*(-1/3)}
+ 15432.5p {kin*vo*(-1/3)} 15452.5p {kin*vo*(-1)} 15557.5p {kin*vo*(-1)} 15577.5p {kin*vo*(-1/3)}
+ 15682.5p {kin*vo*(-1/3)} 15702.5p {kin*vo*(-1/3)} 15807.5p {kin*vo*(-1/3)} 15827.5p {kin*vo*(-1/3)}
+ 15932.5p {kin*vo*(-1/3)} 15952.5p {kin*vo*(-1/3)} 16057.5p {kin*vo*(-1/3)} 16077.5p {kin*vo*(-1/3)})
V3 s3 vtt pwl(0 {kin*vo*(0)} 37.5p {kin*vo*(0)} 57.5p {kin*vo*(1/3)} 182.5p {kin*vo*(1/3)}
+ 202.5p {kin*vo*(-1/3)} 307.5p {kin*vo*(-1/3)} 327.5p {kin*vo*(-1/3)} 432.5p {kin*vo*(-1/3)}
+ 452.5p {kin*vo*(-1)} 557.5p {kin*vo*(-1)} 577.5p {kin*vo*(-1/3)} 682.5p {kin*vo*(-1/3)}
+ 702.5p {kin*vo*(-1/3)} 807.5p {kin*vo*(-1/3)} 827.5p {kin*vo*(-1/3)} 932.5p {kin*vo*(-1/3)}
+ 952.5p {kin*vo*(1/3)} 1057.5p {kin*vo*(1/3)} 1077.5p {kin*vo*(-1/3)} 1182.5p {kin*vo*(-1/3)}
+ 1202.5p {kin*vo*(1/3)} 1307.5p {kin*vo*(1/3)} 1327.5p {kin*vo*(-1)} 1432.5p {kin*vo*(-1)}
+ 1452.5p {kin*vo*(-1/3)} 1557.5p {kin*vo*(-1/3)} 1577.5p {kin*vo*(-1/3)} 1682.5p {kin*vo*(-1/3)}
+ 1702.5p {kin*vo*(1/3)} 1807.5p {kin*vo*(1/3)} 1827.5p {kin*vo*(1/3)} 1932.5p {kin*vo*(1/3)}
+ 1952.5p {kin*vo*(1/3)} 2057.5p {kin*vo*(1/3)} 2077.5p {kin*vo*(-1/3)} 2182.5p {kin*vo*(-1/3)}
+ 2202.5p {kin*vo*(-1)} 2307.5p {kin*vo*(-1)} 2327.5p {kin*vo*(-1/3)} 2432.5p {kin*vo*(-1/3)}
+ 2452.5p {kin*vo*(1/3)} 2557.5p {kin*vo*(1/3)} 2577.5p {kin*vo*(-1/3)} 2682.5p {kin*vo*(-1/3)}
+ 2702.5p {kin*vo*(1)} 2807.5p {kin*vo*(1)} 2827.5p {kin*vo*(-1)} 2932.5p {kin*vo*(-1)}
+ 2952.5p {kin*vo*(1/3)} 3057.5p {kin*vo*(1/3)} 3077.5p {kin*vo*(-1)} 3182.5p {kin*vo*(-1)}
+ 3202.5p {kin*vo*(1/3)} 3307.5p {kin*vo*(1/3)} 3327.5p {kin*vo*(1/3)} 3432.5p {kin*vo*(1/3)}
+ 3452.5p {kin*vo*(1)} 3557.5p {kin*vo*(1)} 3577.5p {kin*vo*(1/3)} 3682.5p {kin*vo*(1/3)}
+ 3702.5p {kin*vo*(-1/3)} 3807.5p {kin*vo*(-1/3)} 3827.5p {kin*vo*(-1/3)} 3932.5p {kin*vo*(-1/3)}
+ 3952.5p {kin*vo*(-1/3)} 4057.5p {kin*vo*(-1/3)} 4077.5p {kin*vo*(-1/3)} 4182.5p {kin*vo*(-1/3)}
+ 4202.5p {kin*vo*(1/3)} 4307.5p {kin*vo*(1/3)} 4327.5p {kin*vo*(-1)} 4432.5p {kin*vo*(-1)}
+ 4452.5p {kin*vo*(1/3)} 4557.5p {kin*vo*(1/3)} 4577.5p {kin*vo*(-1/3)} 4682.5p {kin*vo*(-1/3)}
+ 4702.5p {kin*vo*(1)} 4807.5p {kin*vo*(1)} 4827.5p {kin*vo*(-1/3)} 4932.5p {kin*vo*(-1/3)}
+ 4952.5p {kin*vo*(1/3)} 5057.5p {kin*vo*(1/3)} 5077.5p {kin*vo*(-1/3)} 5182.5p {kin*vo*(-1/3)}
+ 5202.5p {kin*vo*(-1/3)} 5307.5p {kin*vo*(-1/3)} 5327.5p {kin*vo*(1/3)} 5432.5p {kin*vo*(1/3)}
+ 5452.5p {kin*vo*(1)} 5557.5p {kin*vo*(1)} 5577.5p {kin*vo*(-1/3)} 5682.5p {kin*vo*(-1/3)}
+ 5702.5p {kin*vo*(1/3)} 5807.5p {kin*vo*(1/3)} 5827.5p {kin*vo*(-1)} 5932.5p {kin*vo*(-1)}
+ 5952.5p {kin*vo*(1)} 6057.5p {kin*vo*(1)} 6077.5p {kin*vo*(-1)} 6182.5p {kin*vo*(-1)}
+ 6202.5p {kin*vo*(1/3)} 6307.5p {kin*vo*(1/3)} 6327.5p {kin*vo*(-1/3)} 6432.5p {kin*vo*(-1/3)}
+ 6452.5p {kin*vo*(1/3)} 6557.5p {kin*vo*(1/3)} 6577.5p {kin*vo*(1)} 6682.5p {kin*vo*(1)}
+ 6702.5p {kin*vo*(1/3)} 6807.5p {kin*vo*(1/3)} 6827.5p {kin*vo*(1/3)} 6932.5p {kin*vo*(1/3)}
+ 6952.5p {kin*vo*(-1/3)} 7057.5p {kin*vo*(-1/3)} 7077.5p {kin*vo*(1/3)} 7182.5p {kin*vo*(1/3)}
+ 7202.5p {kin*vo*(-1)} 7307.5p {kin*vo*(-1)} 7327.5p {kin*vo*(1/3)} 7432.5p {kin*vo*(1/3)}
+ 7452.5p {kin*vo*(-1)} 7557.5p {kin*vo*(-1)} 7577.5p {kin*vo*(-1/3)} 7682.5p {kin*vo*(-1/3)}
+ 7702.5p {kin*vo*(1/3)} 7807.5p {kin*vo*(1/3)} 7827.5p {kin*vo*(1/3)} 7932.5p {kin*vo*(1/3)}
+ 7952.5p {kin*vo*(1)} 8057.5p {kin*vo*(1)} 8077.5p {kin*vo*(-1/3)} 8182.5p {kin*vo*(-1/3)}
+ 8202.5p {kin*vo*(-1/3)} 8307.5p {kin*vo*(-1/3)} 8327.5p {kin*vo*(-1)} 8432.5p {kin*vo*(-1)}
+ 8452.5p {kin*vo*(1/3)} 8557.5p {kin*vo*(1/3)} 8577.5p {kin*vo*(-1/3)} 8682.5p {kin*vo*(-1/3)}
+ 8702.5p {kin*vo*(1/3)} 8807.5p {kin*vo*(1/3)} 8827.5p {kin*vo*(-1/3)} 8932.5p {kin*vo*(-1/3)}
+ 8952.5p {kin*vo*(-1/3)} 9057.5p {kin*vo*(-1/3)} 9077.5p {kin*vo*(1/3)} 9182.5p {kin*vo*(1/3)}
+ 9202.5p {kin*vo*(-1/3)} 9307.5p {kin*vo*(-1/3)} 9327.5p {kin*vo*(1/3)} 9432.5p {kin*vo*(1/3)}
+ 9452.5p {kin*vo*(1/3)} 9557.5p {kin*vo*(1/3)} 9577.5p {kin*vo*(1/3)} 9682.5p {kin*vo*(1/3)}
+ 9702.5p {kin*vo*(-1/3)} 9807.5p {kin*vo*(-1/3)} 9827.5p {kin*vo*(1/3)} 9932.5p {kin*vo*(1/3)}
+ 9952.5p {kin*vo*(1/3)} 10057.5p {kin*vo*(1/3)} 10077.5p {kin*vo*(-1)} 10182.5p {kin*vo*(-1)}
+ 10202.5p {kin*vo*(1)} 10307.5p {kin*vo*(1)} 10327.5p {kin*vo*(-1/3)} 10432.5p {kin*vo*(-1/3)}
+ 10452.5p {kin*vo*(1/3)} 10557.5p {kin*vo*(1/3)} 10577.5p {kin*vo*(1/3)} 10682.5p {kin*vo*(1/3)}
+ 10702.5p {kin*vo*(-1/3)} 10807.5p {kin*vo*(-1/3)} 10827.5p {kin*vo*(1)} 10932.5p {kin*vo*(1)}
+ 10952.5p {kin*vo*(1/3)} 11057.5p {kin*vo*(1/3)} 11077.5p {kin*vo*(-1/3)} 11182.5p {kin*vo*(-1/3)}
+ 11202.5p {kin*vo*(1/3)} 11307.5p {kin*vo*(1/3)} 11327.5p {kin*vo*(-1/3)} 11432.5p {kin*vo*(-1/3)}
+ 11452.5p {kin*vo*(1/3)} 11557.5p {kin*vo*(1/3)} 11577.5p {kin*vo*(-1/3)} 11682.5p {kin*vo*(-1/3)}
+ 11702.5p {kin*vo*(-1)} 11807.5p {kin*vo*(-1)} 11827.5p {kin*vo*(1/3)} 11932.5p {kin*vo*(1/3)}
+ 11952.5p {kin*vo*(1/3)} 12057.5p {kin*vo*(1/3)} 12077.5p {kin*vo*(1/3)} 12182.5p {kin*vo*(1/3)}
+ 12202.5p {kin*vo*(1/3)} 12307.5p {kin*vo*(1/3)} 12327.5p {kin*vo*(-1)} 12432.5p {kin*vo*(-1)}
+ 12452.5p {kin*vo*(1/3)} 12557.5p {kin*vo*(1/3)} 12577.5p {kin*vo*(-1/3)} 12682.5p {kin*vo*(-1/3)}
+ 12702.5p {kin*vo*(-1/3)} 12807.5p {kin*vo*(-1/3)} 12827.5p {kin*vo*(1)} 12932.5p {kin*vo*(1)}
+ 12952.5p {kin*vo*(-1/3)} 13057.5p {kin*vo*(-1/3)} 13077.5p {kin*vo*(1)} 13182.5p {kin*vo*(1)}
+ 13202.5p {kin*vo*(-1/3)} 13307.5p {kin*vo*(-1/3)} 13327.5p {kin*vo*(1/3)} 13432.5p {kin*vo*(1/3)}
+ 13452.5p {kin*vo*(-1/3)} 13557.5p {kin*vo*(-1/3)} 13577.5p {kin*vo*(1)} 13682.5p {kin*vo*(1)}
+ 13702.5p {kin*vo*(-1/3)} 13807.5p {kin*vo*(-1/3)} 13827.5p {kin*vo*(-1/3)} 13932.5p {kin*vo*(-1/3)}
+ 13952.5p {kin*vo*(-1/3)} 14057.5p {kin*vo*(-1/3)} 14077.5p {kin*vo*(1/3)} 14182.5p {kin*vo*(1/3)}
+ 14202.5p {kin*vo*(1/3)} 14307.5p {kin*vo*(1/3)} 14327.5p {kin*vo*(-1/3)} 14432.5p {kin*vo*(-1/3)}
+ 14452.5p {kin*vo*(-1/3)} 14557.5p {kin*vo*(-1/3)} 14577.5p {kin*vo*(-1/3)} 14682.5p {kin*vo*(-1/3)}
+ 14702.5p {kin*vo*(1)} 14807.5p {kin*vo*(1)} 14827.5p {kin*vo*(-1)} 14932.5p {kin*vo*(-1)}
+ 14952.5p {kin*vo*(1)} 15057.5p {kin*vo*(1)} 15077.5p {kin*vo*(-1)} 15182.5p {kin*vo*(-1)}
+ 15202.5p {kin*vo*(1)} 15307.5p {kin*vo*(1)} 15327.5p {kin*vo*(-1/3)} 15432.5p {kin*vo*(-1/3)}
+ 15452.5p {kin*vo*(1)} 15557.5p {kin*vo*(1)} 15577.5p {kin*vo*(1/3)} 15682.5p {kin*vo*(1/3)}
+ 15702.5p {kin*vo*(1/3)} 15807.5p {kin*vo*(1/3)} 15827.5p {kin*vo*(1/3)} 15932.5p {kin*vo*(1/3)}
+ 15952.5p {kin*vo*(1/3)} 16057.5p {kin*vo*(1/3)} 16077.5p {kin*vo*(-1/3)})
V4 s4 vtt pwl(0 {kin*vo*(0)} 37.5p {kin*vo*(0)} 57.5p {kin*vo*(-1/3)}
+ 182.5p {kin*vo*(-1/3)} 202.5p {kin*vo*(1/3)} 307.5p {kin*vo*(1/3)} 327.5p {kin*vo*(1/3)}
+ 432.5p {kin*vo*(1/3)} 452.5p {kin*vo*(-1/3)} 557.5p {kin*vo*(-1/3)} 577.5p {kin*vo*(1/3)}
+ 682.5p {kin*vo*(1/3)} 702.5p {kin*vo*(1/3)} 807.5p {kin*vo*(1/3)} 827.5p {kin*vo*(1/3)}
+ 932.5p {kin*vo*(1/3)} 952.5p {kin*vo*(-1/3)} 1057.5p {kin*vo*(-1/3)} 1077.5p {kin*vo*(1/3)}
+ 1182.5p {kin*vo*(1/3)} 1202.5p {kin*vo*(1)} 1307.5p {kin*vo*(1)} 1327.5p {kin*vo*(-1/3)}
+ 1432.5p {kin*vo*(-1/3)} 1452.5p {kin*vo*(1/3)} 1557.5p {kin*vo*(1/3)} 1577.5p {kin*vo*(1/3)}
+ 1682.5p {kin*vo*(1/3)} 1702.5p {kin*vo*(-1/3)} 1807.5p {kin*vo*(-1/3)} 1827.5p {kin*vo*(-1/3)}
+ 1932.5p {kin*vo*(-1/3)} 1952.5p {kin*vo*(1)} 2057.5p {kin*vo*(1)} 2077.5p {kin*vo*(1/3)}
+ 2182.5p {kin*vo*(1/3)} 2202.5p {kin*vo*(-1/3)} 2307.5p {kin*vo*(-1/3)} 2327.5p {kin*vo*(1/3)}
+ 2432.5p {kin*vo*(1/3)} 2452.5p {kin*vo*(-1/3)} 2557.5p {kin*vo*(-1/3)} 2577.5p {kin*vo*(1/3)}
+ 2682.5p {kin*vo*(1/3)} 2702.5p {kin*vo*(1/3)} 2807.5p {kin*vo*(1/3)} 2827.5p {kin*vo*(-1/3)}
+ 2932.5p {kin*vo*(-1/3)} 2952.5p {kin*vo*(1)} 3057.5p {kin*vo*(1)} 3077.5p {kin*vo*(-1/3)}
+ 3182.5p {kin*vo*(-1/3)} 3202.5p {kin*vo*(-1/3)} 3307.5p {kin*vo*(-1/3)} 3327.5p {kin*vo*(-1/3)}
+ 3432.5p {kin*vo*(-1/3)} 3452.5p {kin*vo*(1/3)} 3557.5p {kin*vo*(1/3)} 3577.5p {kin*vo*(-1/3)}
+ 3682.5p {kin*vo*(-1/3)} 3702.5p {kin*vo*(1/3)} 3807.5p {kin*vo*(1/3)} 3827.5p {kin*vo*(1/3)}
+ 3932.5p {kin*vo*(1/3)} 3952.5p {kin*vo*(-1)} 4057.5p {kin*vo*(-1)} 4077.5p {kin*vo*(1/3)}
+ 4182.5p {kin*vo*(1/3)} 4202.5p {kin*vo*(1)} 4307.5p {kin*vo*(1)} 4327.5p {kin*vo*(-1/3)}
+ 4432.5p {kin*vo*(-1/3)} 4452.5p {kin*vo*(-1/3)} 4557.5p {kin*vo*(-1/3)} 4577.5p {kin*vo*(1/3)}
+ 4682.5p {kin*vo*(1/3)} 4702.5p {kin*vo*(1/3)} 4807.5p {kin*vo*(1/3)} 4827.5p {kin*vo*(-1)}
+ 4932.5p {kin*vo*(-1)} 4952.5p {kin*vo*(1)} 5057.5p {kin*vo*(1)} 5077.5p {kin*vo*(1/3)}
+ 5182.5p {kin*vo*(1/3)} 5202.5p {kin*vo*(-1)} 5307.5p {kin*vo*(-1)} 5327.5p {kin*vo*(-1/3)}
+ 5432.5p {kin*vo*(-1/3)} 5452.5p {kin*vo*(1/3)} 5557.5p {kin*vo*(1/3)} 5577.5p {kin*vo*(1/3)}
+ 5682.5p {kin*vo*(1/3)} 5702.5p {kin*vo*(-1/3)} 5807.5p {kin*vo*(-1/3)} 5827.5p {kin*vo*(-1/3)}
+ 5932.5p {kin*vo*(-1/3)} 5952.5p {kin*vo*(1/3)} 6057.5p {kin*vo*(1/3)} 6077.5p {kin*vo*(-1/3)}
+ 6182.5p {kin*vo*(-1/3)} 6202.5p {kin*vo*(1)} 6307.5p {kin*vo*(1)} 6327.5p {kin*vo*(-1)}
+ 6432.5p {kin*vo*(-1)} 6452.5p {kin*vo*(-1/3)} 6557.5p {kin*vo*(-1/3)} 6577.5p {kin*vo*(1/3)}
+ 6682.5p {kin*vo*(1/3)} 6702.5p {kin*vo*(-1/3)} 6807.5p {kin*vo*(-1/3)} 6827.5p {kin*vo*(-1/3)}
+ 6932.5p {kin*vo*(-1/3)} 6952.5p {kin*vo*(1/3)} 7057.5p {kin*vo*(1/3)} 7077.5p {kin*vo*(-1/3)}
+ 7182.5p {kin*vo*(-1/3)} 7202.5p {kin*vo*(-1/3)} 7307.5p {kin*vo*(-1/3)} 7327.5p {kin*vo*(1)}
+ 7432.5p {kin*vo*(1)} 7452.5p {kin*vo*(-1/3)} 7557.5p {kin*vo*(-1/3)} 7577.5p {kin*vo*(1/3)}
+ 7682.5p {kin*vo*(1/3)} 7702.5p {kin*vo*(-1/3)} 7807.5p {kin*vo*(-1/3)} 7827.5p {kin*vo*(-1/3)}
+ 7932.5p {kin*vo*(-1/3)} 7952.5p {kin*vo*(1/3)} 8057.5p {kin*vo*(1/3)} 8077.5p {kin*vo*(1/3)}
+ 8182.5p {kin*vo*(1/3)} 8202.5p {kin*vo*(1/3)} 8307.5p {kin*vo*(1/3)} 8327.5p {kin*vo*(-1/3)}
+ 8432.5p {kin*vo*(-1/3)} 8452.5p {kin*vo*(-1/3)} 8557.5p {kin*vo*(-1/3)} 8577.5p {kin*vo*(1/3)}
+ 8682.5p {kin*vo*(1/3)} 8702.5p {kin*vo*(1)} 8807.5p {kin*vo*(1)} 8827.5p {kin*vo*(-1)}
+ 8932.5p {kin*vo*(-1)} 8952.5p {kin*vo*(1/3)} 9057.5p {kin*vo*(1/3)} 9077.5p {kin*vo*(1)}
+ 9182.5p {kin*vo*(1)} 9202.5p {kin*vo*(-1)} 9307.5p {kin*vo*(-1)} 9327.5p {kin*vo*(-1/3)}
+ 9432.5p {kin*vo*(-1/3)} 9452.5p {kin*vo*(1)} 9557.5p {kin*vo*(1)} 9577.5p {kin*vo*(-1/3)}
+ 9682.5p {kin*vo*(-1/3)} 9702.5p {kin*vo*(-1)} 9807.5p {kin*vo*(-1)} 9827.5p {kin*vo*(1)}
+ 9932.5p {kin*vo*(1)} 9952.5p {kin*vo*(-1/3)} 10057.5p {kin*vo*(-1/3)} 10077.5p {kin*vo*(-1/3)}
+ 10182.5p {kin*vo*(-1/3)} 10202.5p {kin*vo*(1/3)} 10307.5p {kin*vo*(1/3)} 10327.5p {kin*vo*(-1)}
+ 10432.5p {kin*vo*(-1)} 10452.5p {kin*vo*(1)} 10557.5p {kin*vo*(1)} 10577.5p {kin*vo*(-1/3)}
+ 10682.5p {kin*vo*(-1/3)} 10702.5p {kin*vo*(-1)} 10807.5p {kin*vo*(-1)} 10827.5p {kin*vo*(1/3)}
+ 10932.5p {kin*vo*(1/3)} 10952.5p {kin*vo*(-1/3)} 11057.5p {kin*vo*(-1/3)} 11077.5p {kin*vo*(1/3)}
+ 11182.5p {kin*vo*(1/3)} 11202.5p {kin*vo*(-1/3)} 11307.5p {kin*vo*(-1/3)} 11327.5p {kin*vo*(-1)}
+ 11432.5p {kin*vo*(-1)} 11452.5p {kin*vo*(1)} 11557.5p {kin*vo*(1)} 11577.5p {kin*vo*(1/3)}
+ 11682.5p {kin*vo*(1/3)} 11702.5p {kin*vo*(-1/3)} 11807.5p {kin*vo*(-1/3)} 11827.5p {kin*vo*(-1/3)}
+ 11932.5p {kin*vo*(-1/3)} 11952.5p {kin*vo*(-1/3)} 12057.5p {kin*vo*(-1/3)} 12077.5p {kin*vo*(1)}
+ 12182.5p {kin*vo*(1)} 12202.5p {kin*vo*(-1/3)} 12307.5p {kin*vo*(-1/3)} 12327.5p {kin*vo*(-1/3)}
+ 12432.5p {kin*vo*(-1/3)} 12452.5p {kin*vo*(1)} 12557.5p {kin*vo*(1)} 12577.5p {kin*vo*(-1)}
+ 12682.5p {kin*vo*(-1)} 12702.5p {kin*vo*(1/3)} 12807.5p {kin*vo*(1/3)} 12827.5p {kin*vo*(1/3)}
+ 12932.5p {kin*vo*(1/3)} 12952.5p {kin*vo*(-1)} 13057.5p {kin*vo*(-1)} 13077.5p {kin*vo*(1/3)}
+ 13182.5p {kin*vo*(1/3)} 13202.5p {kin*vo*(1/3)} 13307.5p {kin*vo*(1/3)} 13327.5p {kin*vo*(-1/3)}
+ 13432.5p {kin*vo*(-1/3)} 13452.5p {kin*vo*(-1)} 13557.5p {kin*vo*(-1)} 13577.5p {kin*vo*(1/3)}
+ 13682.5p {kin*vo*(1/3)} 13702.5p {kin*vo*(1/3)} 13807.5p {kin*vo*(1/3)} 13827.5p {kin*vo*(1/3)}
+ 13932.5p {kin*vo*(1/3)} 13952.5p {kin*vo*(-1)} 14057.5p {kin*vo*(-1)} 14077.5p {kin*vo*(-1/3)}
+ 14182.5p {kin*vo*(-1/3)} 14202.5p {kin*vo*(1)} 14307.5p {kin*vo*(1)} 14327.5p {kin*vo*(1/3)}
+ 14432.5p {kin*vo*(1/3)} 14452.5p {kin*vo*(-1)} 14557.5p {kin*vo*(-1)} 14577.5p {kin*vo*(1/3)}
+ 14682.5p {kin*vo*(1/3)} 14702.5p {kin*vo*(1/3)} 14807.5p {kin*vo*(1/3)} 14827.5p {kin*vo*(-1/3)}
+ 14932.5p {kin*vo*(-1/3)} 14952.5p {kin*vo*(1/3)} 15057.5p {kin*vo*(1/3)} 15077.5p {kin*vo*(-1/3)}
+ 15182.5p {kin*vo*(-1/3)} 15202.5p {kin*vo*(1/3)} 15307.5p {kin*vo*(1/3)} 15327.5p {kin*vo*(-1)}
+ 15432.5p {kin*vo*(-1)} 15452.5p {kin*vo*(1/3)} 15557.5p {kin*vo*(1/3)} 15577.5p {kin*vo*(-1/3)}
+ 15682.5p {kin*vo*(-1/3)} 15702.5p {kin*vo*(-1/3)} 15807.5p {kin*vo*(-1/3)} 15827.5p {kin*vo*(-1/3)}
+ 15932.5p {kin*vo*(-1/3)} 15952.5p {kin*vo*(-1/3)} 16057.5p {kin*vo*(-1/3)} 16077.5p {kin*vo*(1/3)})
V5 s5 vtt pwl(0 {kin*vo*(0)} 37.5p {kin*vo*(0)} 57.5p {kin*vo*(-1)} 182.5p {kin*vo*(-1)}
+ 202.5p {kin*vo*(-1)} 307.5p {kin*vo*(-1)} 327.5p {kin*vo*(-1)} 432.5p {kin*vo*(-1)}
+ 452.5p {kin*vo*(1/3)} 557.5p {kin*vo*(1/3)} 577.5p {kin*vo*(1)} 682.5p {kin*vo*(1)}
+ 702.5p {kin*vo*(1)} 807.5p {kin*vo*(1)} 827.5p {kin*vo*(1)} 932.5p {kin*vo*(1)} 952.5p {kin*vo*(1)}
+ 1057.5p {kin*vo*(1)} 1077.5p {kin*vo*(1)} 1182.5p {kin*vo*(1)} 1202.5p {kin*vo*(-1/3)}
+ 1307.5p {kin*vo*(-1/3)} 1327.5p {kin*vo*(1/3)} 1432.5p {kin*vo*(1/3)} 1452.5p {kin*vo*(1)}
+ 1557.5p {kin*vo*(1)} 1577.5p {kin*vo*(1)} 1682.5p {kin*vo*(1)} 1702.5p {kin*vo*(1)}
+ 1807.5p {kin*vo*(1)} 1827.5p {kin*vo*(1)} 1932.5p {kin*vo*(1)} 1952.5p {kin*vo*(-1/3)}
+ 2057.5p {kin*vo*(-1/3)} 2077.5p {kin*vo*(-1)} 2182.5p {kin*vo*(-1)} 2202.5p {kin*vo*(1/3)}
+ 2307.5p {kin*vo*(1/3)} 2327.5p {kin*vo*(1)} 2432.5p {kin*vo*(1)} 2452.5p {kin*vo*(1)}
+ 2557.5p {kin*vo*(1)} 2577.5p {kin*vo*(1)} 2682.5p {kin*vo*(1)} 2702.5p {kin*vo*(-1/3)}
+ 2807.5p {kin*vo*(-1/3)} 2827.5p {kin*vo*(1/3)} 2932.5p {kin*vo*(1/3)} 2952.5p {kin*vo*(-1/3)}
+ 3057.5p {kin*vo*(-1/3)} 3077.5p {kin*vo*(1/3)} 3182.5p {kin*vo*(1/3)} 3202.5p {kin*vo*(1)}
+ 3307.5p {kin*vo*(1)} 3327.5p {kin*vo*(1)} 3432.5p {kin*vo*(1)} 3452.5p {kin*vo*(-1/3)}
+ 3557.5p {kin*vo*(-1/3)} 3577.5p {kin*vo*(-1)} 3682.5p {kin*vo*(-1)} 3702.5p {kin*vo*(-1)}
+ 3807.5p {kin*vo*(-1)} 3827.5p {kin*vo*(-1)} 3932.5p {kin*vo*(-1)} 3952.5p {kin*vo*(1/3)}
+ 4057.5p {kin*vo*(1/3)} 4077.5p {kin*vo*(1)} 4182.5p {kin*vo*(1)} 4202.5p {kin*vo*(-1/3)}
+ 4307.5p {kin*vo*(-1/3)} 4327.5p {kin*vo*(1/3)} 4432.5p {kin*vo*(1/3)} 4452.5p {kin*vo*(1)}
+ 4557.5p {kin*vo*(1)} 4577.5p {kin*vo*(1)} 4682.5p {kin*vo*(1)} 4702.5p {kin*vo*(-1/3)}
+ 4807.5p {kin*vo*(-1/3)} 4827.5p {kin*vo*(1/3)} 4932.5p {kin*vo*(1/3)} 4952.5p {kin*vo*(-1/3)}
+ 5057.5p {kin*vo*(-1/3)} 5077.5p {kin*vo*(-1)} 5182.5p {kin*vo*(-1)} 5202.5p {kin*vo*(1/3)}
+ 5307.5p {kin*vo*(1/3)} 5327.5p {kin*vo*(1)} 5432.5p {kin*vo*(1)} 5452.5p {kin*vo*(-1/3)}
+ 5557.5p {kin*vo*(-1/3)} 5577.5p {kin*vo*(-1)} 5682.5p {kin*vo*(-1)} 5702.5p {kin*vo*(-1)}
+ 5807.5p {kin*vo*(-1)} 5827.5p {kin*vo*(1/3)} 5932.5p {kin*vo*(1/3)} 5952.5p {kin*vo*(-1/3)}
+ 6057.5p {kin*vo*(-1/3)} 6077.5p {kin*vo*(1/3)} 6182.5p {kin*vo*(1/3)} 6202.5p {kin*vo*(-1/3)}
+ 6307.5p {kin*vo*(-1/3)} 6327.5p {kin*vo*(1/3)} 6432.5p {kin*vo*(1/3)} 6452.5p {kin*vo*(1)}
+ 6557.5p {kin*vo*(1)} 6577.5p {kin*vo*(-1/3)} 6682.5p {kin*vo*(-1/3)} 6702.5p {kin*vo*(-1)}
+ 6807.5p {kin*vo*(-1)} 6827.5p {kin*vo*(-1)} 6932.5p {kin*vo*(-1)} 6952.5p {kin*vo*(-1)}
+ 7057.5p {kin*vo*(-1)} 7077.5p {kin*vo*(-1)} 7182.5p {kin*vo*(-1)} 7202.5p {kin*vo*(1/3)}
+ 7307.5p {kin*vo*(1/3)} 7327.5p {kin*vo*(-1/3)} 7432.5p {kin*vo*(-1/3)} 7452.5p {kin*vo*(1/3)}
+ 7557.5p {kin*vo*(1/3)} 7577.5p {kin*vo*(1)} 7682.5p {kin*vo*(1)} 7702.5p {kin*vo*(1)}
+ 7807.5p {kin*vo*(1)} 7827.5p {kin*vo*(1)} 7932.5p {kin*vo*(1)} 7952.5p {kin*vo*(-1/3)}
+ 8057.5p {kin*vo*(-1/3)} 8077.5p {kin*vo*(-1)} 8182.5p {kin*vo*(-1)} 8202.5p {kin*vo*(-1)}
+ 8307.5p {kin*vo*(-1)} 8327.5p {kin*vo*(1/3)} 8432.5p {kin*vo*(1/3)} 8452.5p {kin*vo*(1)}
+ 8557.5p {kin*vo*(1)} 8577.5p {kin*vo*(1)} 8682.5p {kin*vo*(1)} 8702.5p {kin*vo*(-1/3)}
+ 8807.5p {kin*vo*(-1/3)} 8827.5p {kin*vo*(1/3)} 8932.5p {kin*vo*(1/3)} 8952.5p {kin*vo*(1)}
+ 9057.5p {kin*vo*(1)} 9077.5p {kin*vo*(-1/3)} 9182.5p {kin*vo*(-1/3)} 9202.5p {kin*vo*(1/3)}
+ 9307.5p {kin*vo*(1/3)} 9327.5p {kin*vo*(1)} 9432.5p {kin*vo*(1)} 9452.5p {kin*vo*(-1/3)}
+ 9557.5p {kin*vo*(-1/3)} 9577.5p {kin*vo*(-1)} 9682.5p {kin*vo*(-1)} 9702.5p {kin*vo*(1/3)}
+ 9807.5p {kin*vo*(1/3)} 9827.5p {kin*vo*(-1/3)} 9932.5p {kin*vo*(-1/3)} 9952.5p {kin*vo*(-1)}
+ 10057.5p {kin*vo*(-1)} 10077.5p {kin*vo*(1/3)} 10182.5p {kin*vo*(1/3)} 10202.5p {kin*vo*(-1/3)}
+ 10307.5p {kin*vo*(-1/3)} 10327.5p {kin*vo*(1/3)} 10432.5p {kin*vo*(1/3)} 10452.5p {kin*vo*(-1/3)}
+ 10557.5p {kin*vo*(-1/3)} 10577.5p {kin*vo*(-1)} 10682.5p {kin*vo*(-1)} 10702.5p {kin*vo*(1/3)}
+ 10807.5p {kin*vo*(1/3)} 10827.5p {kin*vo*(-1/3)} 10932.5p {kin*vo*(-1/3)} 10952.5p {kin*vo*(-1)}
+ 11057.5p {kin*vo*(-1)} 11077.5p {kin*vo*(-1)} 11182.5p {kin*vo*(-1)} 11202.5p {kin*vo*(-1)}
+ 11307.5p {kin*vo*(-1)} 11327.5p {kin*vo*(1/3)} 11432.5p {kin*vo*(1/3)} 11452.5p {kin*vo*(-1/3)}
+ 11557.5p {kin*vo*(-1/3)} 11577.5p {kin*vo*(-1)} 11682.5p {kin*vo*(-1)} 11702.5p {kin*vo*(1/3)}
+ 11807.5p {kin*vo*(1/3)} 11827.5p {kin*vo*(1)} 11932.5p {kin*vo*(1)} 11952.5p {kin*vo*(1)}
+ 12057.5p {kin*vo*(1)} 12077.5p {kin*vo*(-1/3)} 12182.5p {kin*vo*(-1/3)} 12202.5p {kin*vo*(-1)}
+ 12307.5p {kin*vo*(-1)} 12327.5p {kin*vo*(1/3)} 12432.5p {kin*vo*(1/3)} 12452.5p {kin*vo*(-1/3)}
+ 12557.5p {kin*vo*(-1/3)} 12577.5p {kin*vo*(1/3)} 12682.5p {kin*vo*(1/3)} 12702.5p {kin*vo*(1)}
+ 12807.5p {kin*vo*(1)} 12827.5p {kin*vo*(-1/3)} 12932.5p {kin*vo*(-1/3)} 12952.5p {kin*vo*(1/3)}
+ 13057.5p {kin*vo*(1/3)} 13077.5p {kin*vo*(-1/3)} 13182.5p {kin*vo*(-1/3)} 13202.5p {kin*vo*(-1)}
+ 13307.5p {kin*vo*(-1)} 13327.5p {kin*vo*(-1)} 13432.5p {kin*vo*(-1)} 13452.5p {kin*vo*(1/3)}
+ 13557.5p {kin*vo*(1/3)} 13577.5p {kin*vo*(-1/3)} 13682.5p {kin*vo*(-1/3)} 13702.5p {kin*vo*(-1)}
+ 13807.5p {kin*vo*(-1)} 13827.5p {kin*vo*(-1)} 13932.5p {kin*vo*(-1)} 13952.5p {kin*vo*(1/3)}
+ 14057.5p {kin*vo*(1/3)} 14077.5p {kin*vo*(1)} 14182.5p {kin*vo*(1)} 14202.5p {kin*vo*(-1/3)}
+ 14307.5p {kin*vo*(-1/3)} 14327.5p {kin*vo*(-1)} 14432.5p {kin*vo*(-1)} 14452.5p {kin*vo*(1/3)}
+ 14557.5p {kin*vo*(1/3)} 14577.5p {kin*vo*(1)} 14682.5p {kin*vo*(1)} 14702.5p {kin*vo*(-1/3)}
+ 14807.5p {kin*vo*(-1/3)} 14827.5p {kin*vo*(1/3)} 14932.5p {kin*vo*(1/3)} 14952.5p {kin*vo*(-1/3)}
+ 15057.5p {kin*vo*(-1/3)} 15077.5p {kin*vo*(1/3)} 15182.5p {kin*vo*(1/3)} 15202.5p {kin*vo*(-1/3)}
+ 15307.5p {kin*vo*(-1/3)} 15327.5p {kin*vo*(1/3)} 15432.5p {kin*vo*(1/3)} 15452.5p {kin*vo*(-1/3)}
+ 15557.5p {kin*vo*(-1/3)} 15577.5p {kin*vo*(-1)} 15682.5p {kin*vo*(-1)} 15702.5p {kin*vo*(-1)}
+ 15807.5p {kin*vo*(-1)} 15827.5p {kin*vo*(-1)} 15932.5p {kin*vo*(-1)} 15952.5p {kin*vo*(-1)}
+ 16057.5p {kin*vo*(-1)} 16077.5p {kin*vo*(-1)})
Rs0 s0 w0 50
Rs1 s1 w1 50
Rs2 s2 w2 50
Rs3 s3 w3 50
Rs4 s4 w4 50
Rs5 s5 w5 50
Xp0 w0 vdd 0 pad
Xp1 w1 vdd 0 pad
Xp2 w2 vdd 0 pad
Xp3 w3 vdd 0 pad
Xp4 w4 vdd 0 pad
Xp5 w5 vdd 0 pad
* the die's own TX pads behind the loopback switches, held off: pad and the driver's 75 ohm to vdd/2
Vh vh 0 {vdd/2}
Xpl0 l0 vdd 0 pad
Xpl1 l1 vdd 0 pad
Xpl2 l2 vdd 0 pad
Xpl3 l3 vdd 0 pad
Xpl4 l4 vdd 0 pad
Xpl5 l5 vdd 0 pad
Rdl0 l0 vh 75
Rdl1 l1 vh 75
Rdl2 l2 vh 75
Rdl3 l3 vh 75
Rdl4 l4 vh 75
Rdl5 l5 vh 75
Xrf w0 w1 w2 w3 w4 w5 vtt o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n vbnck ibd
+ l0 l1 l2 l3 l4 l5 0 vdd vdd 0 rx_front
Co0p o0p 0 {1.8f*cfac}
Co0n o0n 0 {1.8f*cfac}
Co1p o1p 0 {1.8f*cfac}
Co1n o1n 0 {1.8f*cfac}
Co2p o2p 0 {1.8f*cfac}
Co2n o2n 0 {1.8f*cfac}
Co3p o3p 0 {1.8f*cfac}
Co3n o3n 0 {1.8f*cfac}
Co4p o4p 0 {1.8f*cfac}
Co4n o4n 0 {1.8f*cfac}

.control
set noaskquit
op
let pw = -1e6*i(vdd)*v(vdd)
set pw = "$&pw"
tran 1p 16.3n
linearize v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(o0p) v(o0n) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(o4p) v(o4n)
let tstep = time[1] - time[0]
* comparator inputs at the pins and MIC outputs
let e0 = v(w0) - v(w1)
let e1 = v(w3) - v(w4)
let e2 = (v(w0) + v(w1))/2 - v(w2)
let e3 = (v(w3) + v(w4))/2 - v(w5)
let e4 = (v(w0) + v(w1) + v(w2))/3 - (v(w3) + v(w4) + v(w5))/3
let d0 = v(o0p) - v(o0n)
let d1 = v(o1p) - v(o1n)
let d2 = v(o2p) - v(o2n)
let d3 = v(o3p) - v(o3n)
let d4 = v(o4p) - v(o4n)
let nerr = 0
let m0 = 1
let m1 = 1
let m2 = 1
let m3 = 1
let m4 = 1
let u = 2
while u < 129
  let idx = floor((57.5p + 125p*u + 62.5p)/tstep + 0.5)
  let s = e0[idx]*d0[idx]
  if s < 0
    let nerr = nerr + 1
  end
  if abs(d0[idx]) < m0
    let m0 = abs(d0[idx])
  end
  let s = e1[idx]*d1[idx]
  if s < 0
    let nerr = nerr + 1
  end
  if abs(d1[idx]) < m1
    let m1 = abs(d1[idx])
  end
  let s = e2[idx]*d2[idx]
  if s < 0
    let nerr = nerr + 1
  end
  if abs(d2[idx]) < m2
    let m2 = abs(d2[idx])
  end
  let s = e3[idx]*d3[idx]
  if s < 0
    let nerr = nerr + 1
  end
  if abs(d3[idx]) < m3
    let m3 = abs(d3[idx])
  end
  let s = e4[idx]*d4[idx]
  if s < 0
    let nerr = nerr + 1
  end
  if abs(d4[idx]) < m4
    let m4 = abs(d4[idx])
  end
  let u = u + 1
end
let m0 = 1000*m0
let m1 = 1000*m1
let m2 = 1000*m2
let m3 = 1000*m3
let m4 = 1000*m4
echo "front_errors = $&nerr"
echo "front_sc0_min_mv = $&m0"
echo "front_sc1_min_mv = $&m1"
echo "front_sc2_min_mv = $&m2"
echo "front_sc3_min_mv = $&m3"
echo "front_sc4_min_mv = $&m4"
echo "front_power_uw = $pw"
let tend = 1e12*time[length(time)-1]
echo "front_tran_end_ps = $&tend"
.endc
.end
