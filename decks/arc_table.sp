* {{CELL}} arc {{ARC}}: delay, transition and pin charge at a list of table points
.lib "{{MODEL_LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option reltol={{RELTOL}} gmin={{GMIN}} method={{METHOD}}

.param vdd={{VDD}} slew=10p load=1f start=0 end={{VDD}}
.param t1=20p
.param tramp='slew/0.6'

* supplies and wells
Vvpwr vpwr 0 'vdd'
Vvpb vpb 0 'vdd'
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* side inputs held in this side state
{{SIDE_SOURCES}}

* straight ramp from start to end; 20 % to 80 % takes slew
Vpin {{PIN}} 0 pwl(0 'start' 't1' 'start' 't1+tramp' 'end')
Cload {{OUT}} 0 'load'
Xdut {{PORTS}} {{CELL}}

.control
* point k is input transition slews[k+1] and output load loads[k+1]; the leading 0 keeps a one-point list a
* vector, which ngspice can index
compose slews values 0 {{SLEWS}}
compose loads values 0 {{LOADS}}
let k = 0
while k < length(slews) - 1
    let s = slews[k+1]
    let c = loads[k+1]

    * edge time scale sets the step; only the stop time stretches on a retry
    let span = 2*s/0.6 + {{SETTLE_BASE}} + {{SETTLE_PER_FARAD}}*c
    let tstop = 20e-12 + {{STOP_SCALE}} * span
    let tmax = span/500
    alterparam slew = $&s
    alterparam load = $&c

    * edge 1: input rises from its DC low state
    alterparam start = 0
    alterparam end = {{VDD}}
    reset
    tran $&tmax $&tstop 0 $&tmax
    meas tran in1 when v({{PIN}})={{IN1}} rise=1
    meas tran out1 when v({{OUT}})={{OUT1}} {{EDGE1}}=1
    meas tran lo1 when v({{OUT}})={{LO1}} {{EDGE1}}=1
    meas tran hi1 when v({{OUT}})={{HI1}} {{EDGE1}}=1
    meas tran settled1 when v({{OUT}})={{SETTLE1}} {{EDGE1}}=1
    meas tran q1 integ i(vpin) from=0 to=$&tstop
    * charge from the ramp's start to the input's 50 % point, the load that a driver sees on its way there
    meas tran mid1 when v({{PIN}})={{HALF}} rise=1
    meas tran w1 integ i(vpin) from=20e-12 to=$&mid1
    let delay1 = out1 - in1
    let transition1 = abs(hi1 - lo1)
    echo "delay1_{$&k} = $&delay1"
    echo "transition1_{$&k} = $&transition1"
    echo "charge1_{$&k} = $&q1"
    echo "window1_{$&k} = $&w1"
    destroy all

    * edge 2: input falls from its DC high state
    alterparam start = {{VDD}}
    alterparam end = 0
    reset
    tran $&tmax $&tstop 0 $&tmax
    meas tran in2 when v({{PIN}})={{IN2}} fall=1
    meas tran out2 when v({{OUT}})={{OUT2}} {{EDGE2}}=1
    meas tran lo2 when v({{OUT}})={{LO2}} {{EDGE2}}=1
    meas tran hi2 when v({{OUT}})={{HI2}} {{EDGE2}}=1
    meas tran settled2 when v({{OUT}})={{SETTLE2}} {{EDGE2}}=1
    meas tran q2 integ i(vpin) from=0 to=$&tstop
    * charge up to the input's 50 % point
    meas tran mid2 when v({{PIN}})={{HALF}} fall=1
    meas tran w2 integ i(vpin) from=20e-12 to=$&mid2
    let delay2 = out2 - in2
    let transition2 = abs(hi2 - lo2)
    echo "delay2_{$&k} = $&delay2"
    echo "transition2_{$&k} = $&transition2"
    echo "charge2_{$&k} = $&q2"
    echo "window2_{$&k} = $&w2"
    destroy all
    let k = k + 1
end
.endc
.end
