* search_io: the stage search in Icarus behind inverters on the rail

.subckt search_io clk_in por_n rail_good vrail vss
+ en_c2 en_c3 en_c4 en_g2 en_g3 en_g4 en_s1 en_s2 en_s3 en_s4 settled

* input inverters
xin_clk vrail vss clk_in clk_b rail_inv
xin_por vrail vss por_n por_b rail_inv
xin_good vrail vss rail_good good_b rail_inv

* Read each input inverter against the rail rather than against vss. That undoes its
* inversion, and a rail too low to switch reads as reset asserted and rail_good low.
aclk [%vd(vrail clk_b)] [d_clk] io_in
apor [%vd(vrail por_b)] [d_por] io_in
agood [%vd(vrail good_b)] [d_good] io_in
.model io_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=100p fall_delay=100p

* search, with the short timers of make rtl
asearch [d_clk d_por d_good]
+ [d_c4 d_c3 d_c2 d_g4 d_g3 d_g2 d_s4 d_s3 d_s2 d_s1 d_stage2 d_stage1 d_stage0 d_settled] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stage_search_short.vvp"] delay=1n

* invert ahead of the output inverters
ainv_c2 d_c2 d_c2_b io_not
ainv_c3 d_c3 d_c3_b io_not
ainv_c4 d_c4 d_c4_b io_not
ainv_g2 d_g2 d_g2_b io_not
ainv_g3 d_g3 d_g3_b io_not
ainv_g4 d_g4 d_g4_b io_not
ainv_s1 d_s1 d_s1_b io_not
ainv_s2 d_s2 d_s2_b io_not
ainv_s3 d_s3 d_s3_b io_not
ainv_s4 d_s4 d_s4_b io_not
.model io_not d_inverter rise_delay=100p fall_delay=100p

* The bridge's high level sits at the top of the rail range, so that the pfet of
* each output inverter is off at any rail the harvester can make.
aout [d_c2_b d_c3_b d_c4_b d_g2_b d_g3_b d_g4_b d_s1_b d_s2_b d_s3_b d_s4_b]
+ [c2_b c3_b c4_b g2_b g3_b g4_b s1_b s2_b s3_b s4_b] io_out
.model io_out dac_bridge out_low=0 out_high=1.8 t_rise=200p t_fall=200p

* settled flag for the bench alone, so that a run can stop once the search has settled
aflag [d_settled] [settled] io_out

* output inverters
xout_c2 vrail vss c2_b en_c2 rail_inv
xout_c3 vrail vss c3_b en_c3 rail_inv
xout_c4 vrail vss c4_b en_c4 rail_inv
xout_g2 vrail vss g2_b en_g2 rail_inv
xout_g3 vrail vss g3_b en_g3 rail_inv
xout_g4 vrail vss g4_b en_g4 rail_inv
xout_s1 vrail vss s1_b en_s1 rail_inv
xout_s2 vrail vss s2_b en_s2 rail_inv
xout_s3 vrail vss s3_b en_s3 rail_inv
xout_s4 vrail vss s4_b en_s4 rail_inv

.ends search_io
