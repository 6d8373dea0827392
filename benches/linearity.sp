DERSA linearity, 32 codes in both phases

.include code_sweep.inc

* Every point of the sweep falls back on gmin stepping, so the direct tries before it are cut
* short; the solutions are the same.
.option noopiter itl2=10

.control
set num_threads=1
dc vcode 0 31 1
let cathodic = i(velec)
alter vphase dc = 1
dc vcode 0 31 1
let anodic = i(velec)
let cathodic = dc1.cathodic
let code = v(code)
set wr_singlescale
set wr_vecnames
wrdata linearity.dat code anodic cathodic
.endc
