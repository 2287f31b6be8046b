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

.ends rect_core
