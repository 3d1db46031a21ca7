* {{TITLE}}: drain current of each device at fixed gate biases
.lib "{{MODEL_LIB}}" {{CORNER}}
.temp {{TEMP}}
.option reltol={{RELTOL}} gmin={{GMIN}} method={{METHOD}}

* one isolated bias circuit per device
{{DEVICES}}

.control
set numdgt=15
{{POINTS}}
.endc
.end
