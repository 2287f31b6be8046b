chain: cold start at -5 dBm and the first step down

.param clk_period=50n cstore=150p burst_start=3u burst_width=0.6u burst_current=25u burst_period=2u
.csparam tsample=2n
.csparam tstop=12u
.csparam tmax=100p
.csparam stop_settled=0

.include $ROOT/benches/chain.inc

.end
