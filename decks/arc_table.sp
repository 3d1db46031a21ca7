* {{CELL}} arc {{ARC}}: delay, transition and pin charge over the grid
.lib "{{MODEL_LIB}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP}}
.option reltol={{RELTOL}} gmin={{GMIN}} method={{METHOD}}

.param vdd={{VDD}} slew=10p load=1f half=1n
.param t1=20p
.param tramp='slew/0.6'

* supplies and wells
Vvpwr vpwr 0 'vdd'
Vvpb vpb 0 'vdd'
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* side inputs held in this side state
{{SIDE_SOURCES}}

* straight ramp up then down; 20 % to 80 % takes slew
Vpin {{PIN}} 0 pwl(0 0 't1' 0 't1+tramp' 'vdd' 't1+half' 'vdd' 't1+half+tramp' 0)
Cload {{OUT}} 0 'load'
Xdut {{PORTS}} {{CELL}}

.control
compose slews values {{SLEWS}}
compose loads values {{LOADS}}
let i = 0
while i < length(slews)
  let j = 0
  while j < length(loads)
    let s = slews[i]
    let c = loads[j]

    * half period: both ramps and a settling allowance that grows with the load
    let half = {{STOP_SCALE}} * (2*s/0.6 + {{SETTLE_BASE}} + {{SETTLE_PER_FARAD}}*c)
    let t1 = 20e-12
    let t2 = t1 + half
    let tstop = t2 + half
    let tmax = tstop/1000
    alterparam slew = $&s
    alterparam load = $&c
    alterparam half = $&half
    reset
    tran $&tmax $&tstop 0 $&tmax

    * first edge: input rises
    meas tran in1 when v({{PIN}})={{V50}} rise=1
    meas tran out1 when v({{OUT}})={{V50}} {{EDGE1}}=1
    meas tran lo1 when v({{OUT}})={{V20}} {{EDGE1}}=1
    meas tran hi1 when v({{OUT}})={{V80}} {{EDGE1}}=1
    meas tran settled1 when v({{OUT}})={{SETTLE1}} {{EDGE1}}=1 from=$&t1 to=$&t2
    meas tran q1 integ i(vpin) from=0 to=$&t2

    * second edge: input falls
    meas tran in2 when v({{PIN}})={{V50}} fall=1
    meas tran out2 when v({{OUT}})={{V50}} {{EDGE2}}=1
    meas tran lo2 when v({{OUT}})={{V20}} {{EDGE2}}=1
    meas tran hi2 when v({{OUT}})={{V80}} {{EDGE2}}=1
    meas tran settled2 when v({{OUT}})={{SETTLE2}} {{EDGE2}}=1 from=$&t2 to=$&tstop
    meas tran q2 integ i(vpin) from=$&t2 to=$&tstop

    let delay1 = out1 - in1
    let delay2 = out2 - in2
    let transition1 = abs(hi1 - lo1)
    let transition2 = abs(hi2 - lo2)
    echo "delay1_{$&i}_{$&j} = $&delay1"
    echo "delay2_{$&i}_{$&j} = $&delay2"
    echo "transition1_{$&i}_{$&j} = $&transition1"
    echo "transition2_{$&i}_{$&j} = $&transition2"
    echo "charge1_{$&i}_{$&j} = $&q1"
    echo "charge2_{$&i}_{$&j} = $&q2"
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
.endc
.end
