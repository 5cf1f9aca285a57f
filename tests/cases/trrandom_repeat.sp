* one trrandom source, sampled at every step
.option seed=5
Vnoise n 0 trrandom(2 10p 0 1m 0)
Rload n 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 10p 2n
linearize v(n)
wrdata trrandom.txt v(n)
.endc
.end
