chain_typ: cold start at -5 dBm, search run to its settled count

.param clk_period=50n cstore=150p burst_start=3u burst_width=0.6u burst_current=25u burst_period=2u
.csparam tsample=2n
.csparam tstop=25u
.csparam tmax=100p
.csparam stop_settled=1

.include $ROOT/benches/chain.inc

.end
