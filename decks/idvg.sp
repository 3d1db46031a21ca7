* {{DEVICE}} Id-Vg: |Vg| from 0 to {{VG_STOP}} V in {{VG_STEP}} V steps at |Vds| = {{VDS}} V
.lib "{{MODEL_LIB}}" {{CORNER}}
.temp {{TEMP}}
.option reltol={{RELTOL}} gmin={{GMIN}} method={{METHOD}}

* source and bulk at ground; a pfet sees a negative drain and gate
Vd d 0 {{VD}}
Vg g 0 0
Xdut d g 0 0 {{DEVICE}} w={{W}} l={{L}}

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
dc vg 0 {{VG_END}} {{VG_INCREMENT}}
let vgate = abs(v(g))
let idrain = abs(i(vd))
wrdata idvg.txt vgate idrain
.endc
.end
