DERSA model, transistor sweep of the 32 codes in both phases

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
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
wrdata model_sweep.dat code anodic cathodic
.endc
