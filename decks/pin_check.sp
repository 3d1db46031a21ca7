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

* driver d into pin state k with its output on load l (node p_j, j = (d * loads + l) * states + k), and into
* pin q's capacitor of each method (nodes a_i, b_i and c_i, i = d * pins + q)
{{CIRCUITS}}

.control
* vectors made before the first transient live in the constant plot, which destroy all keeps
compose slews values 0 {{SLEWS}}
let drivers = {{DRIVERS}}
let loads = {{LOADS}}
let states = {{STATES}}
let pins = {{PINS}}
let s = 0
let edge = 1
let d = 0
let k = 0
let l = 0
let j = 0
let q = 0
let s_now = 0
let delay = 0

while s < length(slews) - 1
    let s_now = slews[s+1]
    alterparam slew = $&s_now
    let span = s_now/0.6 + {{SETTLE}}
    let tstop = 20e-12 + {{STOP_SCALE}} * span
    let tmax = s_now/40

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

        let d = 0
        while d < drivers
            meas tran input when v(in_{$&d})={{HALF}} cross=1
            let l = 0
            while l < loads
                let k = 0
                while k < states
                    let j = (d * loads + l) * states + k
                    meas tran arrival when v(p_{$&j})={{HALF}} cross=1
                    let delay = arrival - input
                    echo "delay_p{$&edge}_{$&s}_{$&j} = $&delay"
                    let k = k + 1
                end
                let l = l + 1
            end
            let q = 0
            while q < pins
                let j = d * pins + q
                foreach node a b c
                    meas tran arrival when v({$node}_{$&j})={{HALF}} cross=1
                    let delay = arrival - input
                    echo "delay_{$node}{$&edge}_{$&s}_{$&j} = $&delay"
                end
                let q = q + 1
            end
            let d = d + 1
        end
        destroy all
        let edge = edge + 1
    end
    let s = s + 1
end
.endc
.end
