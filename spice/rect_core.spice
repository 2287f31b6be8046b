* rect_core: four stacked rectifier stages and the stage-select switches

.subckt rect_core rf_p rf_n vrail vss out4
+ gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4

* stages, bottom first
xstage1 rf_p rf_n vss out1 vss rect_stage
xstage2 rf_p rf_n bot2 out2 vss rect_stage
xstage3 rf_p rf_n bot3 out3 vss rect_stage
xstage4 rf_p rf_n bot4 out4 vss rect_stage

* taps, chain and ground switches
xselect out1 out2 out3 out4 bot2 bot3 bot4 vrail vss
+ gs1 gs2 gs3 gs4 gcn2 gcn3 gcn4 gcp2 gcp3 gcp4 gg2 gg3 gg4 stage_select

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
cwire_gs1 gs1 vss 5f
cwire_gs2 gs2 vss 5f
cwire_gs3 gs3 vss 5f
cwire_gs4 gs4 vss 5f
cwire_gcn2 gcn2 vss 5f
cwire_gcn3 gcn3 vss 5f
cwire_gcn4 gcn4 vss 5f
cwire_gcp2 gcp2 vss 5f
cwire_gcp3 gcp3 vss 5f
cwire_gcp4 gcp4 vss 5f
cwire_gg2 gg2 vss 5f
cwire_gg3 gg3 vss 5f
cwire_gg4 gg4 vss 5f

.ends rect_core
