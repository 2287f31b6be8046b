* rect_core: four stacked rectifier stages and the stage-select network

.subckt rect_core rf_p rf_n vrail vss en_c2 en_c3 en_c4 en_g2 en_g3 en_g4 en_s1 en_s2 en_s3 en_s4

* stages, bottom first
xstage1 rf_p rf_n vss out1 vss rect_stage
xstage2 rf_p rf_n bot2 out2 vss rect_stage
xstage3 rf_p rf_n bot3 out3 vss rect_stage
xstage4 rf_p rf_n bot4 out4 vss rect_stage

* taps, chain and ground switches
xselect out1 out2 out3 out4 bot2 bot3 bot4 vrail vss
+ en_c2 en_c3 en_c4 en_g2 en_g3 en_g4 en_s1 en_s2 en_s3 en_s4 stage_select

* estimated wire loads until the core is drawn
cwire_rfp rf_p vss 20f
cwire_rfn rf_n vss 20f
cwire_out1 out1 vss 10f
cwire_out2 out2 vss 10f
cwire_out3 out3 vss 10f
cwire_out4 out4 vss 10f
cwire_bot2 bot2 vss 10f
cwire_bot3 bot3 vss 10f
cwire_bot4 bot4 vss 10f

.ends rect_core
