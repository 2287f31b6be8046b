* Whole chain run: transient, time steps and the table for the post-processor

.include $ROOT/benches/whole_chain.inc

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vrail) v(rail_good) v(por_n) v(en_s1) v(en_s2) v(en_s3) v(en_s4) v(settled)

* stop once the search has settled, where the deck asks for it
if $&stop_settled > 0
  stop when v(settled) > 0.9
end
tran $&tsample $&tstop 0 $&tmax
rusage trantime tranpoints traniter

* Write a stopped run at its own time points, because linearize fills the time after the stop
* up to tstop with zeros. Resample a whole run for the post-processor.
if $&stop_settled > 0
  wrdata chain.dat v(vrail) v(rail_good) v(en_s1) v(en_s2) v(en_s3) v(en_s4) v(settled)
else
  linearize v(vrail) v(rail_good) v(en_s1) v(en_s2) v(en_s3) v(en_s4) v(settled)
  wrdata chain.dat v(vrail) v(rail_good) v(en_s1) v(en_s2) v(en_s3) v(en_s4) v(settled)
end
.endc
