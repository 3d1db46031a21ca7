* {{CELL}} {{TITLE}}: delay and transition of each run, with every transistor's threshold shift set below
.lib "{{MODEL_LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option reltol={{RELTOL}} gmin={{GMIN}} method={{METHOD}}

.param vdd={{VDD}} slew=10p load=1f
.param t1=20p
.param tramp='slew/0.6'

* threshold shift of every transistor
{{SHIFTS}}

* supplies and wells
Vvpwr vpwr 0 'vdd'
Vvpb vpb 0 'vdd'
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* every input a straight ramp from its start to its end level; a held input has both equal
{{INPUT_SOURCES}}
Cload {{OUT}} 0 'load'
Xdut {{PORTS}} {{CELL}}

.control
* each run ends once the output settles, because the time step is tied to the stop time and nothing later is
* measured
let stop_scale = {{STOP_SCALE}}
{{RUNS}}
.endc
.end
