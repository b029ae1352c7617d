* ==============================================================================
* output_stage.spice - output stage, drawn core with its schematic support
* ==============================================================================
* An upper level: the decks include it, and signoff lists its two leaves.

.subckt output_stage t1e_p t1e_n t2e_p t2e_n t3e_p t3e_n t1o_p t1o_n t2o_p t2o_n
+ t3o_p t3o_n c5_p c5_n tap0 tap1 tap2 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4
+ vbn vbcml padp padn vcc vdd vss

* Every tail is a thick-oxide source on vbn, so vbcml is left unused and no
* HBT tail sees the rail while the bias is off.

xcore  t1e_p t1e_n t2e_p t2e_n t3e_p t3e_n t1o_p t1o_n t2o_p t2o_n t3o_p t3o_n
+      k2_p k2_n k3_p k3_n vbn vcas ms1 ms2 ms3 mt1 mt2 mt3 padp padn vcc vss
+      output_core
xsup   c5_p c5_n k2_p k2_n k3_p k3_n tap0 tap1 tap2
+      trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4
+      trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 vbn vcas ms1 ms2 ms3 mt1 mt2 mt3
+      vcc vdd vss output_support

* Straps from the core's pad edge to the pad cells, which abut it. The core's
* own pad wiring comes from its extraction.
xwp    padp vss cparasitic c=10f
xwn    padn vss cparasitic c=10f

* Start values for the operating point. They are guesses, not constraints.
.nodeset v(ms1)=0.34 v(ms2)=0.34 v(ms3)=0.34
.nodeset v(xcore.tm1)=0.72 v(xcore.tm2)=0.72 v(xcore.tm3)=0.72
.nodeset v(xcore.tt1)=0.72 v(xcore.tt2)=0.72 v(xcore.tt3)=0.72

.ends output_stage
