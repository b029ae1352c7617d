blk_serialiser_cmos
* ==============================================================================
* serialiser_cmos.sp - 32:8 serialiser order and output timing
* ==============================================================================

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The operating point of 64 flip-flops needs gmin stepping at slow_cold and
* takes minutes without a shunt on every node.
.option rshunt=1e12

* ck625m rises phase625 after every ck312m edge
.param phase625 = 0.5n
.param t312     = 1.1n

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdd   vdd    0  {vdd}
vvcc   vcc    0  {vcc}
vvss   vss    0  0
vsera  vdd    vdd_sera 0
vclk   vdd    vdd_clk  0
ibench vss    iref   100u
rbench iref   vss    1meg
cbench iref   vss    1p
xbias  iref   vbn    vbcml vcc vdd vss bias

* npn self-heating gives NaN in the first iterations of the operating point
* unless the bias nets and the bias block's loop start near their levels.
.nodeset v(iref)=0.8 v(vbn)=0.9 v(vbcml)=1.1
.nodeset v(xbias.pgate)={vcc - 0.9} v(xbias.ydrain)=1.65 v(xbias.xcol)=1.9
.nodeset v(xbias.refcol)={vcc - 1.2} v(xbias.fsup)={vcc - 0.2} v(xbias.fcol)={vcc - 0.55}

* ------------------------------------------------------------------------------
* Clocks through 50 ohm
* ------------------------------------------------------------------------------
* ck625m starts high so that every latch starts transparent
vck625 s625   0  pulse({vdd} 0 {t312+phase625-0.8n} 60p 60p 740p 1.6n)
rck625 s625   ck625m 50
vck312 s312   0  pulse(0 {vdd} {t312} 60p 60p 1.54n 3.2n)
rck312 s312   ck312m 50
xclk   ck625m ck312m c625 c625_b c312 c312_b c312_logic vdd_clk vss clock_rx_cmos

* ------------------------------------------------------------------------------
* Flip-flops of both streams
* ------------------------------------------------------------------------------
* Groups launch on ck312m rising edges 1 to 4. Each line changes half a cycle
* before the launching edge. The second stream gets the pattern rotated by one.
vrst   rst_b  0  pwl(0 0 0.8n 0 0.86n {vdd})
vd0    dd0   0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n {vdd} 9.10n {vdd} 9.16n 0 12.30n 0 12.36n {vdd})
vd1    dd1   0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n {vdd} 9.10n {vdd} 9.16n {vdd} 12.30n {vdd} 12.36n 0)
vd2    dd2   0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n {vdd} 9.10n {vdd} 9.16n {vdd} 12.30n {vdd} 12.36n {vdd})
vd3    dd3   0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n {vdd} 9.10n {vdd} 9.16n 0 12.30n 0 12.36n 0)
vd4    dd4   0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n 0 9.10n 0 9.16n {vdd} 12.30n {vdd} 12.36n 0)
vd5    dd5   0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n 0 9.10n 0 9.16n 0 12.30n 0 12.36n {vdd})
vd6    dd6   0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n 0 9.10n 0 9.16n 0 12.30n 0 12.36n 0)
vd7    dd7   0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n 0 9.10n 0 9.16n {vdd} 12.30n {vdd} 12.36n {vdd})
vd8    dd8   0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n {vdd} 9.10n {vdd} 9.16n {vdd} 12.30n {vdd} 12.36n {vdd})
vd9    dd9   0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n 0 9.10n 0 9.16n 0 12.30n 0 12.36n 0)
vd10   dd10  0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n {vdd} 9.10n {vdd} 9.16n 0 12.30n 0 12.36n 0)
vd11   dd11  0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n 0 9.10n 0 9.16n 0 12.30n 0 12.36n {vdd})
vd12   dd12  0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n 0 9.10n 0 9.16n 0 12.30n 0 12.36n 0)
vd13   dd13  0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n {vdd} 9.10n {vdd} 9.16n {vdd} 12.30n {vdd} 12.36n {vdd})
vd14   dd14  0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n 0 9.10n 0 9.16n {vdd} 12.30n {vdd} 12.36n {vdd})
vd15   dd15  0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n {vdd} 9.10n {vdd} 9.16n {vdd} 12.30n {vdd} 12.36n 0)
vd16   dd16  0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n 0 9.10n 0 9.16n 0 12.30n 0 12.36n {vdd})
vd17   dd17  0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n {vdd} 9.10n {vdd} 9.16n 0 12.30n 0 12.36n {vdd})
vd18   dd18  0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n {vdd} 9.10n {vdd} 9.16n {vdd} 12.30n {vdd} 12.36n {vdd})
vd19   dd19  0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n 0 9.10n 0 9.16n {vdd} 12.30n {vdd} 12.36n {vdd})
vd20   dd20  0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n {vdd} 9.10n {vdd} 9.16n {vdd} 12.30n {vdd} 12.36n 0)
vd21   dd21  0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n 0 9.10n 0 9.16n {vdd} 12.30n {vdd} 12.36n 0)
vd22   dd22  0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n 0 9.10n 0 9.16n 0 12.30n 0 12.36n 0)
vd23   dd23  0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n {vdd} 9.10n {vdd} 9.16n 0 12.30n 0 12.36n 0)
vd24   dd24  0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n 0 9.10n 0 9.16n 0 12.30n 0 12.36n {vdd})
vd25   dd25  0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n 0 9.10n 0 9.16n {vdd} 12.30n {vdd} 12.36n {vdd})
vd26   dd26  0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n {vdd} 9.10n {vdd} 9.16n 0 12.30n 0 12.36n 0)
vd27   dd27  0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n {vdd} 9.10n {vdd} 9.16n {vdd} 12.30n {vdd} 12.36n 0)
vd28   dd28  0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n {vdd} 9.10n {vdd} 9.16n {vdd} 12.30n {vdd} 12.36n 0)
vd29   dd29  0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n {vdd} 9.10n {vdd} 9.16n 0 12.30n 0 12.36n 0)
vd30   dd30  0  pwl(0 0 2.70n 0 2.76n 0 5.90n 0 5.96n 0 9.10n 0 9.16n {vdd} 12.30n {vdd} 12.36n {vdd})
vd31   dd31  0  pwl(0 0 2.70n 0 2.76n {vdd} 5.90n {vdd} 5.96n 0 9.10n 0 9.16n 0 12.30n 0 12.36n {vdd})

xffa0  da0  qna0  c312_logic dd0  rst_b vdd vss sg13g2_dfrbp_1
xffa1  da1  qna1  c312_logic dd1  rst_b vdd vss sg13g2_dfrbp_1
xffa2  da2  qna2  c312_logic dd2  rst_b vdd vss sg13g2_dfrbp_1
xffa3  da3  qna3  c312_logic dd3  rst_b vdd vss sg13g2_dfrbp_1
xffa4  da4  qna4  c312_logic dd4  rst_b vdd vss sg13g2_dfrbp_1
xffa5  da5  qna5  c312_logic dd5  rst_b vdd vss sg13g2_dfrbp_1
xffa6  da6  qna6  c312_logic dd6  rst_b vdd vss sg13g2_dfrbp_1
xffa7  da7  qna7  c312_logic dd7  rst_b vdd vss sg13g2_dfrbp_1
xffa8  da8  qna8  c312_logic dd8  rst_b vdd vss sg13g2_dfrbp_1
xffa9  da9  qna9  c312_logic dd9  rst_b vdd vss sg13g2_dfrbp_1
xffa10 da10 qna10 c312_logic dd10 rst_b vdd vss sg13g2_dfrbp_1
xffa11 da11 qna11 c312_logic dd11 rst_b vdd vss sg13g2_dfrbp_1
xffa12 da12 qna12 c312_logic dd12 rst_b vdd vss sg13g2_dfrbp_1
xffa13 da13 qna13 c312_logic dd13 rst_b vdd vss sg13g2_dfrbp_1
xffa14 da14 qna14 c312_logic dd14 rst_b vdd vss sg13g2_dfrbp_1
xffa15 da15 qna15 c312_logic dd15 rst_b vdd vss sg13g2_dfrbp_1
xffa16 da16 qna16 c312_logic dd16 rst_b vdd vss sg13g2_dfrbp_1
xffa17 da17 qna17 c312_logic dd17 rst_b vdd vss sg13g2_dfrbp_1
xffa18 da18 qna18 c312_logic dd18 rst_b vdd vss sg13g2_dfrbp_1
xffa19 da19 qna19 c312_logic dd19 rst_b vdd vss sg13g2_dfrbp_1
xffa20 da20 qna20 c312_logic dd20 rst_b vdd vss sg13g2_dfrbp_1
xffa21 da21 qna21 c312_logic dd21 rst_b vdd vss sg13g2_dfrbp_1
xffa22 da22 qna22 c312_logic dd22 rst_b vdd vss sg13g2_dfrbp_1
xffa23 da23 qna23 c312_logic dd23 rst_b vdd vss sg13g2_dfrbp_1
xffa24 da24 qna24 c312_logic dd24 rst_b vdd vss sg13g2_dfrbp_1
xffa25 da25 qna25 c312_logic dd25 rst_b vdd vss sg13g2_dfrbp_1
xffa26 da26 qna26 c312_logic dd26 rst_b vdd vss sg13g2_dfrbp_1
xffa27 da27 qna27 c312_logic dd27 rst_b vdd vss sg13g2_dfrbp_1
xffa28 da28 qna28 c312_logic dd28 rst_b vdd vss sg13g2_dfrbp_1
xffa29 da29 qna29 c312_logic dd29 rst_b vdd vss sg13g2_dfrbp_1
xffa30 da30 qna30 c312_logic dd30 rst_b vdd vss sg13g2_dfrbp_1
xffa31 da31 qna31 c312_logic dd31 rst_b vdd vss sg13g2_dfrbp_1

xffb0  fb0  qnb0  c312_logic dd1  rst_b vdd vss sg13g2_dfrbp_1
xffb1  fb1  qnb1  c312_logic dd2  rst_b vdd vss sg13g2_dfrbp_1
xffb2  fb2  qnb2  c312_logic dd3  rst_b vdd vss sg13g2_dfrbp_1
xffb3  fb3  qnb3  c312_logic dd4  rst_b vdd vss sg13g2_dfrbp_1
xffb4  fb4  qnb4  c312_logic dd5  rst_b vdd vss sg13g2_dfrbp_1
xffb5  fb5  qnb5  c312_logic dd6  rst_b vdd vss sg13g2_dfrbp_1
xffb6  fb6  qnb6  c312_logic dd7  rst_b vdd vss sg13g2_dfrbp_1
xffb7  fb7  qnb7  c312_logic dd8  rst_b vdd vss sg13g2_dfrbp_1
xffb8  fb8  qnb8  c312_logic dd9  rst_b vdd vss sg13g2_dfrbp_1
xffb9  fb9  qnb9  c312_logic dd10 rst_b vdd vss sg13g2_dfrbp_1
xffb10 fb10 qnb10 c312_logic dd11 rst_b vdd vss sg13g2_dfrbp_1
xffb11 fb11 qnb11 c312_logic dd12 rst_b vdd vss sg13g2_dfrbp_1
xffb12 fb12 qnb12 c312_logic dd13 rst_b vdd vss sg13g2_dfrbp_1
xffb13 fb13 qnb13 c312_logic dd14 rst_b vdd vss sg13g2_dfrbp_1
xffb14 fb14 qnb14 c312_logic dd15 rst_b vdd vss sg13g2_dfrbp_1
xffb15 fb15 qnb15 c312_logic dd16 rst_b vdd vss sg13g2_dfrbp_1
xffb16 fb16 qnb16 c312_logic dd17 rst_b vdd vss sg13g2_dfrbp_1
xffb17 fb17 qnb17 c312_logic dd18 rst_b vdd vss sg13g2_dfrbp_1
xffb18 fb18 qnb18 c312_logic dd19 rst_b vdd vss sg13g2_dfrbp_1
xffb19 fb19 qnb19 c312_logic dd20 rst_b vdd vss sg13g2_dfrbp_1
xffb20 fb20 qnb20 c312_logic dd21 rst_b vdd vss sg13g2_dfrbp_1
xffb21 fb21 qnb21 c312_logic dd22 rst_b vdd vss sg13g2_dfrbp_1
xffb22 fb22 qnb22 c312_logic dd23 rst_b vdd vss sg13g2_dfrbp_1
xffb23 fb23 qnb23 c312_logic dd24 rst_b vdd vss sg13g2_dfrbp_1
xffb24 fb24 qnb24 c312_logic dd25 rst_b vdd vss sg13g2_dfrbp_1
xffb25 fb25 qnb25 c312_logic dd26 rst_b vdd vss sg13g2_dfrbp_1
xffb26 fb26 qnb26 c312_logic dd27 rst_b vdd vss sg13g2_dfrbp_1
xffb27 fb27 qnb27 c312_logic dd28 rst_b vdd vss sg13g2_dfrbp_1
xffb28 fb28 qnb28 c312_logic dd29 rst_b vdd vss sg13g2_dfrbp_1
xffb29 fb29 qnb29 c312_logic dd30 rst_b vdd vss sg13g2_dfrbp_1
xffb30 fb30 qnb30 c312_logic dd31 rst_b vdd vss sg13g2_dfrbp_1
xffb31 fb31 qnb31 c312_logic dd0  rst_b vdd vss sg13g2_dfrbp_1

* The second stream is driven as in the lane, through kit buffers from 50 ps
* ramps, each line crossing about when its flip-flop would. Its flip-flops
* stay as clock load with their outputs open.
vb0    ab0   0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n {vdd} 11.05n {vdd} 11.10n {vdd} 14.25n {vdd} 14.30n 0)
vb1    ab1   0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n {vdd} 11.05n {vdd} 11.10n {vdd} 14.25n {vdd} 14.30n {vdd})
vb2    ab2   0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n {vdd} 11.05n {vdd} 11.10n 0 14.25n 0 14.30n 0)
vb3    ab3   0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n 0 11.05n 0 11.10n {vdd} 14.25n {vdd} 14.30n 0)
vb4    ab4   0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n 0 11.05n 0 11.10n 0 14.25n 0 14.30n {vdd})
vb5    ab5   0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n 0 11.05n 0 11.10n 0 14.25n 0 14.30n 0)
vb6    ab6   0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n 0 11.05n 0 11.10n {vdd} 14.25n {vdd} 14.30n {vdd})
vb7    ab7   0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n {vdd} 11.05n {vdd} 11.10n {vdd} 14.25n {vdd} 14.30n {vdd})
vb8    ab8   0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n 0 11.05n 0 11.10n 0 14.25n 0 14.30n 0)
vb9    ab9   0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n {vdd} 11.05n {vdd} 11.10n 0 14.25n 0 14.30n 0)
vb10   ab10  0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n 0 11.05n 0 11.10n 0 14.25n 0 14.30n {vdd})
vb11   ab11  0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n 0 11.05n 0 11.10n 0 14.25n 0 14.30n 0)
vb12   ab12  0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n {vdd} 11.05n {vdd} 11.10n {vdd} 14.25n {vdd} 14.30n {vdd})
vb13   ab13  0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n 0 11.05n 0 11.10n {vdd} 14.25n {vdd} 14.30n {vdd})
vb14   ab14  0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n {vdd} 11.05n {vdd} 11.10n {vdd} 14.25n {vdd} 14.30n 0)
vb15   ab15  0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n 0 11.05n 0 11.10n 0 14.25n 0 14.30n {vdd})
vb16   ab16  0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n {vdd} 11.05n {vdd} 11.10n 0 14.25n 0 14.30n {vdd})
vb17   ab17  0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n {vdd} 11.05n {vdd} 11.10n {vdd} 14.25n {vdd} 14.30n {vdd})
vb18   ab18  0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n 0 11.05n 0 11.10n {vdd} 14.25n {vdd} 14.30n {vdd})
vb19   ab19  0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n {vdd} 11.05n {vdd} 11.10n {vdd} 14.25n {vdd} 14.30n 0)
vb20   ab20  0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n 0 11.05n 0 11.10n {vdd} 14.25n {vdd} 14.30n 0)
vb21   ab21  0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n 0 11.05n 0 11.10n 0 14.25n 0 14.30n 0)
vb22   ab22  0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n {vdd} 11.05n {vdd} 11.10n 0 14.25n 0 14.30n 0)
vb23   ab23  0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n 0 11.05n 0 11.10n 0 14.25n 0 14.30n {vdd})
vb24   ab24  0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n 0 11.05n 0 11.10n {vdd} 14.25n {vdd} 14.30n {vdd})
vb25   ab25  0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n {vdd} 11.05n {vdd} 11.10n 0 14.25n 0 14.30n 0)
vb26   ab26  0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n {vdd} 11.05n {vdd} 11.10n {vdd} 14.25n {vdd} 14.30n 0)
vb27   ab27  0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n {vdd} 11.05n {vdd} 11.10n {vdd} 14.25n {vdd} 14.30n 0)
vb28   ab28  0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n {vdd} 11.05n {vdd} 11.10n 0 14.25n 0 14.30n 0)
vb29   ab29  0  pwl(0 0 4.65n 0 4.70n 0 7.85n 0 7.90n 0 11.05n 0 11.10n {vdd} 14.25n {vdd} 14.30n {vdd})
vb30   ab30  0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n 0 11.05n 0 11.10n 0 14.25n 0 14.30n {vdd})
vb31   ab31  0  pwl(0 0 4.65n 0 4.70n {vdd} 7.85n {vdd} 7.90n {vdd} 11.05n {vdd} 11.10n 0 14.25n 0 14.30n {vdd})

xbufb0  db0   ab0   vdd vss sg13g2_buf_1
xbufb1  db1   ab1   vdd vss sg13g2_buf_1
xbufb2  db2   ab2   vdd vss sg13g2_buf_1
xbufb3  db3   ab3   vdd vss sg13g2_buf_1
xbufb4  db4   ab4   vdd vss sg13g2_buf_1
xbufb5  db5   ab5   vdd vss sg13g2_buf_1
xbufb6  db6   ab6   vdd vss sg13g2_buf_1
xbufb7  db7   ab7   vdd vss sg13g2_buf_1
xbufb8  db8   ab8   vdd vss sg13g2_buf_1
xbufb9  db9   ab9   vdd vss sg13g2_buf_1
xbufb10 db10  ab10  vdd vss sg13g2_buf_1
xbufb11 db11  ab11  vdd vss sg13g2_buf_1
xbufb12 db12  ab12  vdd vss sg13g2_buf_1
xbufb13 db13  ab13  vdd vss sg13g2_buf_1
xbufb14 db14  ab14  vdd vss sg13g2_buf_1
xbufb15 db15  ab15  vdd vss sg13g2_buf_1
xbufb16 db16  ab16  vdd vss sg13g2_buf_1
xbufb17 db17  ab17  vdd vss sg13g2_buf_1
xbufb18 db18  ab18  vdd vss sg13g2_buf_1
xbufb19 db19  ab19  vdd vss sg13g2_buf_1
xbufb20 db20  ab20  vdd vss sg13g2_buf_1
xbufb21 db21  ab21  vdd vss sg13g2_buf_1
xbufb22 db22  ab22  vdd vss sg13g2_buf_1
xbufb23 db23  ab23  vdd vss sg13g2_buf_1
xbufb24 db24  ab24  vdd vss sg13g2_buf_1
xbufb25 db25  ab25  vdd vss sg13g2_buf_1
xbufb26 db26  ab26  vdd vss sg13g2_buf_1
xbufb27 db27  ab27  vdd vss sg13g2_buf_1
xbufb28 db28  ab28  vdd vss sg13g2_buf_1
xbufb29 db29  ab29  vdd vss sg13g2_buf_1
xbufb30 db30  ab30  vdd vss sg13g2_buf_1
xbufb31 db31  ab31  vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Serialisers
* ------------------------------------------------------------------------------
xsera da0 da1 da2 da3 da4 da5 da6 da7 da8 da9 da10 da11 da12 da13 da14 da15 da16 da17 da18 da19 da20 da21 da22 da23 da24 da25 da26 da27 da28 da29 da30 da31 c312 c312_b c625 c625_b qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 vdd_sera vss serialiser_cmos
xserb db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 db19 db20 db21 db22 db23 db24 db25 db26 db27 db28 db29 db30 db31 c312 c312_b c625 c625_b qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdd vss serialiser_cmos

* ------------------------------------------------------------------------------
* Level shifter loads
* ------------------------------------------------------------------------------
* outputs carry the serialiser_cml input estimate, two bases and wire
xlsa0 qa0 lpa0 lna0 vbn vbcml vcc vdd vss level_shifter
xlsa1 qa1 lpa1 lna1 vbn vbcml vcc vdd vss level_shifter
xlsa2 qa2 lpa2 lna2 vbn vbcml vcc vdd vss level_shifter
xlsa3 qa3 lpa3 lna3 vbn vbcml vcc vdd vss level_shifter
xlsa4 qa4 lpa4 lna4 vbn vbcml vcc vdd vss level_shifter
xlsa5 qa5 lpa5 lna5 vbn vbcml vcc vdd vss level_shifter
xlsa6 qa6 lpa6 lna6 vbn vbcml vcc vdd vss level_shifter
xlsa7 qa7 lpa7 lna7 vbn vbcml vcc vdd vss level_shifter
xlsb0 qb0 lpb0 lnb0 vbn vbcml vcc vdd vss level_shifter
xlsb1 qb1 lpb1 lnb1 vbn vbcml vcc vdd vss level_shifter
xlsb2 qb2 lpb2 lnb2 vbn vbcml vcc vdd vss level_shifter
xlsb3 qb3 lpb3 lnb3 vbn vbcml vcc vdd vss level_shifter
xlsb4 qb4 lpb4 lnb4 vbn vbcml vcc vdd vss level_shifter
xlsb5 qb5 lpb5 lnb5 vbn vbcml vcc vdd vss level_shifter
xlsb6 qb6 lpb6 lnb6 vbn vbcml vcc vdd vss level_shifter
xlsb7 qb7 lpb7 lnb7 vbn vbcml vcc vdd vss level_shifter
xcpa0 lpa0 vss cparasitic c=40f
xcna0 lna0 vss cparasitic c=40f
xcpa1 lpa1 vss cparasitic c=40f
xcna1 lna1 vss cparasitic c=40f
xcpa2 lpa2 vss cparasitic c=40f
xcna2 lna2 vss cparasitic c=40f
xcpa3 lpa3 vss cparasitic c=40f
xcna3 lna3 vss cparasitic c=40f
xcpa4 lpa4 vss cparasitic c=40f
xcna4 lna4 vss cparasitic c=40f
xcpa5 lpa5 vss cparasitic c=40f
xcna5 lna5 vss cparasitic c=40f
xcpa6 lpa6 vss cparasitic c=40f
xcna6 lna6 vss cparasitic c=40f
xcpa7 lpa7 vss cparasitic c=40f
xcna7 lna7 vss cparasitic c=40f
xcpb0 lpb0 vss cparasitic c=40f
xcnb0 lnb0 vss cparasitic c=40f
xcpb1 lpb1 vss cparasitic c=40f
xcnb1 lnb1 vss cparasitic c=40f
xcpb2 lpb2 vss cparasitic c=40f
xcnb2 lnb2 vss cparasitic c=40f
xcpb3 lpb3 vss cparasitic c=40f
xcnb3 lnb3 vss cparasitic c=40f
xcpb4 lpb4 vss cparasitic c=40f
xcnb4 lnb4 vss cparasitic c=40f
xcpb5 lpb5 vss cparasitic c=40f
xcnb5 lnb5 vss cparasitic c=40f
xcpb6 lpb6 vss cparasitic c=40f
xcnb6 lnb6 vss cparasitic c=40f
xcpb7 lpb7 vss cparasitic c=40f
xcnb7 lnb7 vss cparasitic c=40f

.control
set num_threads=1
tran 10p 19.5n
let vhalf = v(vdd)[0] / 2
let period = 0.8e-9

* first ck625m rising edge at the pin
meas tran pin625 when v(ck625m)=$&vhalf rise=1

* read back every symbol at the middle of its bit
compose expected values 1 0 0 1 0 1 1 0 0 1 1 1 1 0 0 0 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1 1 1 1 1 0 0 0 0 1 0 1 0 0 1 0 1 0 1 1 0 1 0 0 1 0 0 1 1 1 1 0 0 0 1 1 0 1 0 0 1 1 0 0 0 0 1 1 1 0 0 1 1 1 1 0 0 0 1 0 1 1 0 1 0 1 0 1 0 0 1 0 1 1 0 0 1 0 1 1 0 1 1 1 1 0 0 0 0 1 1 0 0 0 0 1 1
let errors = 0
let index = 0
let group = 0
while group < 4
  let slot = 0
  while slot < 4
    let tsample = pin625 + period * (6 + 4 * group + slot) + 0.75e-9

    let line = 0
    let got = 0
    meas tran bit0 find v(qa0) at=$&tsample
    let b = (bit0 gt vhalf) ? 1 : 0
    let got = got + b * 1
    let errors = errors + ((b eq expected[index + 0]) ? 0 : 1)
    meas tran bit1 find v(qa1) at=$&tsample
    let b = (bit1 gt vhalf) ? 1 : 0
    let got = got + b * 2
    let errors = errors + ((b eq expected[index + 1]) ? 0 : 1)
    meas tran bit2 find v(qa2) at=$&tsample
    let b = (bit2 gt vhalf) ? 1 : 0
    let got = got + b * 4
    let errors = errors + ((b eq expected[index + 2]) ? 0 : 1)
    meas tran bit3 find v(qa3) at=$&tsample
    let b = (bit3 gt vhalf) ? 1 : 0
    let got = got + b * 8
    let errors = errors + ((b eq expected[index + 3]) ? 0 : 1)
    meas tran bit4 find v(qa4) at=$&tsample
    let b = (bit4 gt vhalf) ? 1 : 0
    let got = got + b * 16
    let errors = errors + ((b eq expected[index + 4]) ? 0 : 1)
    meas tran bit5 find v(qa5) at=$&tsample
    let b = (bit5 gt vhalf) ? 1 : 0
    let got = got + b * 32
    let errors = errors + ((b eq expected[index + 5]) ? 0 : 1)
    meas tran bit6 find v(qa6) at=$&tsample
    let b = (bit6 gt vhalf) ? 1 : 0
    let got = got + b * 64
    let errors = errors + ((b eq expected[index + 6]) ? 0 : 1)
    meas tran bit7 find v(qa7) at=$&tsample
    let b = (bit7 gt vhalf) ? 1 : 0
    let got = got + b * 128
    let errors = errors + ((b eq expected[index + 7]) ? 0 : 1)
    echo "group $&group slot $&slot q7..q0 code $&got"
    let index = index + 8
    let slot = slot + 1
  end
  let group = group + 1
end
print errors
let symbols_checked = index
print symbols_checked

* q transitions after the ck625m pin edge, only where the pattern changes
let tq_rise_min = 1
let tq_rise_max = 0
let tq_fall_min = 1
let tq_fall_max = 0
let edge = 0
let rising = 1
let index = 0
let last0 = 0
let last1 = 0
let last2 = 0
let last3 = 0
let last4 = 0
let last5 = 0
let last6 = 0
let last7 = 0
while edge < 16
  let tedge = pin625 + period * (6 + edge)
  if expected[index + 0] ne last0
    meas tran tq0 when v(qa0)=$&vhalf cross=1 td=$&tedge
    let tq = tq0 - tedge
    if rising eq 1
      let tq_rise_min = (tq lt tq_rise_min) ? tq : tq_rise_min
      let tq_rise_max = (tq gt tq_rise_max) ? tq : tq_rise_max
    else
      let tq_fall_min = (tq lt tq_fall_min) ? tq : tq_fall_min
      let tq_fall_max = (tq gt tq_fall_max) ? tq : tq_fall_max
    end
  end
  let last0 = expected[index + 0]
  if expected[index + 1] ne last1
    meas tran tq1 when v(qa1)=$&vhalf cross=1 td=$&tedge
    let tq = tq1 - tedge
    if rising eq 1
      let tq_rise_min = (tq lt tq_rise_min) ? tq : tq_rise_min
      let tq_rise_max = (tq gt tq_rise_max) ? tq : tq_rise_max
    else
      let tq_fall_min = (tq lt tq_fall_min) ? tq : tq_fall_min
      let tq_fall_max = (tq gt tq_fall_max) ? tq : tq_fall_max
    end
  end
  let last1 = expected[index + 1]
  if expected[index + 2] ne last2
    meas tran tq2 when v(qa2)=$&vhalf cross=1 td=$&tedge
    let tq = tq2 - tedge
    if rising eq 1
      let tq_rise_min = (tq lt tq_rise_min) ? tq : tq_rise_min
      let tq_rise_max = (tq gt tq_rise_max) ? tq : tq_rise_max
    else
      let tq_fall_min = (tq lt tq_fall_min) ? tq : tq_fall_min
      let tq_fall_max = (tq gt tq_fall_max) ? tq : tq_fall_max
    end
  end
  let last2 = expected[index + 2]
  if expected[index + 3] ne last3
    meas tran tq3 when v(qa3)=$&vhalf cross=1 td=$&tedge
    let tq = tq3 - tedge
    if rising eq 1
      let tq_rise_min = (tq lt tq_rise_min) ? tq : tq_rise_min
      let tq_rise_max = (tq gt tq_rise_max) ? tq : tq_rise_max
    else
      let tq_fall_min = (tq lt tq_fall_min) ? tq : tq_fall_min
      let tq_fall_max = (tq gt tq_fall_max) ? tq : tq_fall_max
    end
  end
  let last3 = expected[index + 3]
  if expected[index + 4] ne last4
    meas tran tq4 when v(qa4)=$&vhalf cross=1 td=$&tedge
    let tq = tq4 - tedge
    if rising eq 1
      let tq_rise_min = (tq lt tq_rise_min) ? tq : tq_rise_min
      let tq_rise_max = (tq gt tq_rise_max) ? tq : tq_rise_max
    else
      let tq_fall_min = (tq lt tq_fall_min) ? tq : tq_fall_min
      let tq_fall_max = (tq gt tq_fall_max) ? tq : tq_fall_max
    end
  end
  let last4 = expected[index + 4]
  if expected[index + 5] ne last5
    meas tran tq5 when v(qa5)=$&vhalf cross=1 td=$&tedge
    let tq = tq5 - tedge
    if rising eq 1
      let tq_rise_min = (tq lt tq_rise_min) ? tq : tq_rise_min
      let tq_rise_max = (tq gt tq_rise_max) ? tq : tq_rise_max
    else
      let tq_fall_min = (tq lt tq_fall_min) ? tq : tq_fall_min
      let tq_fall_max = (tq gt tq_fall_max) ? tq : tq_fall_max
    end
  end
  let last5 = expected[index + 5]
  if expected[index + 6] ne last6
    meas tran tq6 when v(qa6)=$&vhalf cross=1 td=$&tedge
    let tq = tq6 - tedge
    if rising eq 1
      let tq_rise_min = (tq lt tq_rise_min) ? tq : tq_rise_min
      let tq_rise_max = (tq gt tq_rise_max) ? tq : tq_rise_max
    else
      let tq_fall_min = (tq lt tq_fall_min) ? tq : tq_fall_min
      let tq_fall_max = (tq gt tq_fall_max) ? tq : tq_fall_max
    end
  end
  let last6 = expected[index + 6]
  if expected[index + 7] ne last7
    meas tran tq7 when v(qa7)=$&vhalf cross=1 td=$&tedge
    let tq = tq7 - tedge
    if rising eq 1
      let tq_rise_min = (tq lt tq_rise_min) ? tq : tq_rise_min
      let tq_rise_max = (tq gt tq_rise_max) ? tq : tq_rise_max
    else
      let tq_fall_min = (tq lt tq_fall_min) ? tq : tq_fall_min
      let tq_fall_max = (tq gt tq_fall_max) ? tq : tq_fall_max
    end
  end
  let last7 = expected[index + 7]
  let index = index + 8
  let edge = edge + 1
  let rising = 1 - rising
end
print tq_rise_min tq_rise_max tq_fall_min tq_fall_max

* rank 1 input and output after the ck312m pin edge that moves them
meas tran pin312_rise when v(ck312m)=$&vhalf rise=2
meas tran pin312_fall when v(ck312m)=$&vhalf fall=2
meas tran t_d0 when v(da0)=$&vhalf cross=1 td=$&pin312_rise
meas tran t_r0 when v(xsera.r0)=$&vhalf cross=1 td=$&pin312_fall
let d_after_ck312m = t_d0 - pin312_rise
let r_after_ck312m = t_r0 - pin312_fall
print d_after_ck312m r_after_ck312m

* supply currents
meas tran iser avg i(vsera) from=6.4n to=19.2n
meas tran iclk avg i(vclk)  from=6.4n to=19.2n
let ser_current_ma = iser * 1000
let clk_current_ma = iclk * 1000
print ser_current_ma clk_current_ma

* worst terminal pair of every thin-oxide device in both serialisers
define pair(one, two) vecmax(abs(one - two))
define larger(left, right) (left gt right) ? left : right
define device3(drain, gate, source) larger(larger(pair(drain, gate), pair(drain, source)), pair(gate, source))
define device4(drain, gate, source, bulk) larger(device3(drain, gate, source), larger(larger(pair(drain, bulk), pair(gate, bulk)), pair(source, bulk)))
let worst_thin_oxide = 0
set worst_device = none
foreach tag a b
  let k = 0
  while k < 24
    if k < 16
      let other = k + 16
      set stage  = "xser{$tag}.xr1s$&k"
      set first  = "d{$tag}$&k"
      set second = "d{$tag}$&other"
      set out    = "xser{$tag}.r$&k"
      set sel    = c312_b
      set sel_b  = c312
    else
      let j = k - 16
      let other = j + 8
      set stage  = "xser{$tag}.xr2s$&j"
      set first  = "xser{$tag}.r$&j"
      set second = "xser{$tag}.r$&other"
      set out    = "q{$tag}$&j"
      set sel    = c625
      set sel_b  = c625_b
    end
    let n_first    = v($first)
    let n_second   = v($second)
    let n_out      = v($out)
    let n_sel      = v($sel)
    let n_sel_b    = v($sel_b)
    let n_vdd      = v(vdd)
    let n_vss      = v(vss)
    let n_first_b  = v({$stage}.first_b)
    let n_hold     = v({$stage}.hold)
    let n_second_b = v({$stage}.second_b)
    let n_back     = v({$stage}.back)
    let n_mux      = v({$stage}.mux)

    let probe = device3(n_first_b, n_first, n_vss)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmi_n
    end
    let probe = device3(n_first_b, n_first, n_vdd)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmi_p
    end
    let probe = device4(n_second, n_sel, n_hold, n_vss)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmla_n
    end
    let probe = device4(n_second, n_sel_b, n_hold, n_vdd)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmla_p
    end
    let probe = device3(n_second_b, n_hold, n_vss)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmlf_n
    end
    let probe = device3(n_second_b, n_hold, n_vdd)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmlf_p
    end
    let probe = device3(n_back, n_second_b, n_vss)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmlb_n
    end
    let probe = device3(n_back, n_second_b, n_vdd)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmlb_p
    end
    let probe = device4(n_back, n_sel_b, n_hold, n_vss)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmlk_n
    end
    let probe = device4(n_back, n_sel, n_hold, n_vdd)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmlk_p
    end
    let probe = device4(n_first_b, n_sel, n_mux, n_vss)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmsa_n
    end
    let probe = device4(n_first_b, n_sel_b, n_mux, n_vdd)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmsa_p
    end
    let probe = device4(n_second_b, n_sel_b, n_mux, n_vss)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmsb_n
    end
    let probe = device4(n_second_b, n_sel, n_mux, n_vdd)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmsb_p
    end
    let probe = device3(n_out, n_mux, n_vss)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmo_n
    end
    let probe = device3(n_out, n_mux, n_vdd)
    if probe > worst_thin_oxide
      let worst_thin_oxide = probe
      set worst_device = {$stage}.xmo_p
    end
    let k = k + 1
  end
end
print worst_thin_oxide
echo "worst_thin_oxide_device = $worst_device"
.endc

.end
