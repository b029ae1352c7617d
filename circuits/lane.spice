* ==============================================================================
* lane.spice - Biotex slice wiring of the data-path blocks
* ==============================================================================

.subckt biotex_lane
+ dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8 dm9 dm10 dm11 dm12 dm13 dm14 dm15 dm16 dm17 dm18 dm19 dm20 dm21 dm22 dm23 dm24 dm25 dm26 dm27 dm28 dm29 dm30 dm31
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 dl16 dl17 dl18 dl19 dl20 dl21 dl22 dl23 dl24 dl25 dl26 dl27 dl28 dl29 dl30 dl31
+ ck5g_p ck5g_n ck2g5_p ck2g5_n ck1g25_p ck1g25_n ck625m ck312m c312_logic
+ iref tap0 tap1 tap2
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+ trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ ref_sel0 ref_sel1 chop scale0 scale1 scale2 scale3 scale4 cmp_enable decision
+ padp padn vcc vdd vss

* ------------------------------------------------------------------------------
* Clocks and bias
* ------------------------------------------------------------------------------
xclk_cml  ck5g_p ck5g_n ck2g5_p ck2g5_n ck1g25_p ck1g25_n c5_p c5_n c2g5_p c2g5_n
+         c1g25_p c1g25_n vbn vbcml vcc vss clock_rx_cml
xclk_cmos ck625m ck312m c625 c625_b c312 c312_b c312_logic vdd vss clock_rx_cmos
xbias     iref vbn vbcml vcc vdd vss bias

* ------------------------------------------------------------------------------
* MSB stream
* ------------------------------------------------------------------------------
xser_cmos_m dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8 dm9 dm10 dm11 dm12 dm13 dm14 dm15 dm16 dm17 dm18 dm19 dm20 dm21 dm22 dm23 dm24 dm25 dm26 dm27 dm28 dm29 dm30 dm31
+ c312 c312_b c625 c625_b qm0 qm1 qm2 qm3 qm4 qm5 qm6 qm7 vdd vss serialiser_cmos
xshift_m0 qm0 sm0_p sm0_n vbn vbcml vcc vdd vss level_shifter
xshift_m1 qm1 sm1_p sm1_n vbn vbcml vcc vdd vss level_shifter
xshift_m2 qm2 sm2_p sm2_n vbn vbcml vcc vdd vss level_shifter
xshift_m3 qm3 sm3_p sm3_n vbn vbcml vcc vdd vss level_shifter
xshift_m4 qm4 sm4_p sm4_n vbn vbcml vcc vdd vss level_shifter
xshift_m5 qm5 sm5_p sm5_n vbn vbcml vcc vdd vss level_shifter
xshift_m6 qm6 sm6_p sm6_n vbn vbcml vcc vdd vss level_shifter
xshift_m7 qm7 sm7_p sm7_n vbn vbcml vcc vdd vss level_shifter
xser_cml_m sm0_p sm0_n sm1_p sm1_n sm2_p sm2_n sm3_p sm3_n sm4_p sm4_n sm5_p sm5_n sm6_p sm6_n sm7_p sm7_n
+ c1g25_p c1g25_n c2g5_p c2g5_n evm_p evm_n odm_p odm_n vbn vbcml vcc vss serialiser_cml

* ------------------------------------------------------------------------------
* LSB stream
* ------------------------------------------------------------------------------
xser_cmos_l dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 dl16 dl17 dl18 dl19 dl20 dl21 dl22 dl23 dl24 dl25 dl26 dl27 dl28 dl29 dl30 dl31
+ c312 c312_b c625 c625_b ql0 ql1 ql2 ql3 ql4 ql5 ql6 ql7 vdd vss serialiser_cmos
xshift_l0 ql0 sl0_p sl0_n vbn vbcml vcc vdd vss level_shifter
xshift_l1 ql1 sl1_p sl1_n vbn vbcml vcc vdd vss level_shifter
xshift_l2 ql2 sl2_p sl2_n vbn vbcml vcc vdd vss level_shifter
xshift_l3 ql3 sl3_p sl3_n vbn vbcml vcc vdd vss level_shifter
xshift_l4 ql4 sl4_p sl4_n vbn vbcml vcc vdd vss level_shifter
xshift_l5 ql5 sl5_p sl5_n vbn vbcml vcc vdd vss level_shifter
xshift_l6 ql6 sl6_p sl6_n vbn vbcml vcc vdd vss level_shifter
xshift_l7 ql7 sl7_p sl7_n vbn vbcml vcc vdd vss level_shifter
xser_cml_l sl0_p sl0_n sl1_p sl1_n sl2_p sl2_n sl3_p sl3_n sl4_p sl4_n sl5_p sl5_n sl6_p sl6_n sl7_p sl7_n
+ c1g25_p c1g25_n c2g5_p c2g5_n evl_p evl_n odl_p odl_n vbn vbcml vcc vss serialiser_cml

* ------------------------------------------------------------------------------
* Decoders
* ------------------------------------------------------------------------------
xdec_even evm_p evm_n evl_p evl_n t1e_p t1e_n t2e_p t2e_n t3e_p t3e_n vbn vbcml vcc vss gray_decoder
xdec_odd  odm_p odm_n odl_p odl_n t1o_p t1o_n t2o_p t2o_n t3o_p t3o_n vbn vbcml vcc vss gray_decoder

* ------------------------------------------------------------------------------
* Output stage, pads and decoupling
* ------------------------------------------------------------------------------
xout t1e_p t1e_n t2e_p t2e_n t3e_p t3e_n t1o_p t1o_n t2o_p t2o_n t3o_p t3o_n c5_p c5_n
+ tap0 tap1 tap2 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ vbn vbcml padp padn vcc vdd vss output_stage
xpad_p padp vcc vss pad_esd
xpad_n padn vcc vss pad_esd
xdecap vcc vss decap

* ------------------------------------------------------------------------------
* Level comparator
* ------------------------------------------------------------------------------
* Placed last, because mismatch draws follow instance order and every block
* ahead of it keeps the draws it had without the comparator.
xcmp padp padn ref_sel0 ref_sel1 chop scale0 scale1 scale2 scale3 scale4
+ cmp_enable decision vbn vcc vdd vss level_comparator
.ends biotex_lane
