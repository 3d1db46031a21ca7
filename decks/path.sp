* {{DESIGN}} path {{PATH}}: {{START}} {{START_EDGE}} to {{END}} {{END_EDGE}}, every cell at transistor level
.lib "{{MODEL_LIB}}" {{CORNER}}
{{INCLUDES}}
.temp {{TEMP}}
.option reltol={{RELTOL}} gmin={{GMIN}} method={{METHOD}}

.param vdd={{VDD}} slew={{SLEW}} t1=20p
.param tramp='slew/0.6'

* supplies and wells
Vvpwr vpwr 0 'vdd'
Vvpb vpb 0 'vdd'
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* inputs held at the vector's levels
{{HELD_INPUTS}}

* start input: straight ramp from its DC level; 20 % to 80 % takes slew
Vstart {{START_NODE}} 0 pwl(0 {{START_FROM}} 't1' {{START_FROM}} 't1+tramp' {{START_TO}})

* output loads
{{LOADS}}

* cells of the mapped netlist
{{INSTANCES}}

.control
let tstop = {{STOP_SCALE}} * {{STOP_BASE}}
let tmax = {{MAX_STEP}}
tran $&tmax $&tstop 0 $&tmax

* 50 % points: the start's first, each path net's last in its edge, so a glitch before the final edge is passed
meas tran t_0 when v({{START_NODE}})={{START_LEVEL}} {{START_EDGE}}=1
{{CROSSINGS}}

* every path net must settle within 2 % of its rail, and end at its level, which the last sample gives
{{SETTLES}}
{{FINALS}}
.endc
.end
