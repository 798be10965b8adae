RC cases for the fit tests: 37 fF beside 10 kOhm, and 100 fF behind 1 kOhm, each stepped 1 V
VPARALLEL PARALLEL 0 pwl(0 0 1n 0 1.02n 1)
RPARALLEL PARALLEL 0 10k
CPARALLEL PARALLEL 0 37f
VSERIES SERIES 0 pwl(0 0 1n 0 1.02n 1)
RSERIES SERIES MIDDLE 1k
CSERIES MIDDLE 0 100f
.tran 5p 4n 0 5p
.control
run
let parallel_i = -i(vparallel)
let series_i = -i(vseries)
set filetype=ascii
write fit_rc.raw v(parallel) parallel_i v(series) series_i
.endc
.end
