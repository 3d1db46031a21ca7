* {{CELL}}: output level, supply current and output resistance for every input vector
.lib "{{MODEL_LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option reltol={{RELTOL}} gmin={{GMIN}} method={{METHOD}}

* supplies and wells
Vvpwr vpwr 0 {{VDD}}
Vvpb vpb 0 {{VDD}}
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* inputs, set per vector below
{{INPUT_SOURCES}}
* test current into the output, set per vector below
Itest 0 {{OUT}} dc 0
Xdut {{PORTS}} {{CELL}}

.control
{{VECTORS}}
.endc
.end
