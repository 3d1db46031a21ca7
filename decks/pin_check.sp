* {{CELL}} input pins: library drivers' 50 % delay into each pin and into its written capacitors
.lib "{{MODEL_LIB}}" {{CORNER}}
.include "{{NETLIST}}"
{{DRIVER_NETLISTS}}
.temp {{TEMP}}
.option reltol={{RELTOL}} gmin={{GMIN}} method={{METHOD}}

.param vdd={{VDD}} slew=10p
.param tramp='slew/0.6'
{{PARAMS}}

* supplies and wells
Vvpwr vpwr 0 'vdd'
Vvpb vpb 0 'vdd'
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* driver d's input: straight ramp from start_d to end_d; 20 % to 80 % takes slew
{{INPUTS}}

* each driver into copies of every pin state (nodes p_j) and into each method's capacitor for those copies
* (nodes a_i, b_i, c_i and d_i, one letter a method)
{{CIRCUITS}}

.control
* vectors made before the first transient live in the constant plot, which destroy all keeps
compose slews values 0 {{SLEWS}}
let s = 0
let edge = 1
let s_now = 0
let delay = 0

while s < length(slews) - 1
    let s_now = slews[s+1]
    alterparam slew = $&s_now
    let span = s_now/0.6 + {{SETTLE}}
    let tstop = 20e-12 + {{STOP_SCALE}} * span
    let tmax = s_now/{{TMAX_DIVISOR}}

    let edge = 1
    while edge < 3
        * edge 1 takes every pin up, edge 2 down, each capacitor at its method's value for that edge
        if edge = 1
{{EDGE1}}
        else
{{EDGE2}}
        end
        reset
        tran $&tmax $&tstop 0 $&tmax

{{MEASURES}}
        destroy all
        let edge = edge + 1
    end
    let s = s + 1
end
.endc
.end
