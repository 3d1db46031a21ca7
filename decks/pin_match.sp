* {{CELL}} input pins: the capacitor that gives {{DRIVER}} the same 50 % delay as each pin
.lib "{{MODEL_LIB}}" {{CORNER}}
.include "{{NETLIST}}"
{{DRIVER_INCLUDE}}.temp {{TEMP}}
.option reltol={{RELTOL}} gmin={{GMIN}} method={{METHOD}}

.param vdd={{VDD}} slew={{SLEW}} start=0 end={{VDD}}
.param tramp='slew/0.6'
{{CAPACITOR_PARAMS}}

* supplies and wells
Vvpwr vpwr 0 'vdd'
Vvpb vpb 0 'vdd'
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* driver input: straight ramp from start to end; 20 % to 80 % takes slew
Vin in 0 pwl(0 'start' 20p 'start' '20p+tramp' 'end')

* pin k: one driver into the pin in its side state, one into capacitor cap_k
{{CIRCUITS}}

.control
* vectors made before the first transient live in the constant plot, which destroy all keeps; one spare
* element, because ngspice refuses to index a vector of length 1
let count = {{COUNT}}
let steps = {{STEPS}}
let target = vector(count + 1)
let low = vector(count + 1)
let high = vector(count + 1)
let delay_low = vector(count + 1)
let delay_high = vector(count + 1)
let span = {{SLEW}}/0.6 + {{SETTLE}}
let tstop = 20e-12 + {{STOP_SCALE}} * span
let tmax = {{SLEW}}/15
let edge = 1
let k = 0
let step = 0
let size = 0
let delay = 0

while edge < 3
    * edge 1 takes every pin up, edge 2 down, each bracket about the pin's own first guess
    if edge = 1
        alterparam start = {{START1}}
        alterparam end = {{END1}}
{{BRACKETS1}}
    else
        alterparam start = {{END1}}
        alterparam end = {{START1}}
{{BRACKETS2}}
    end

    * delays into the pins, and into the brackets' low ends
    let k = 0
    while k < count
        let size = low[k]
        alterparam cap_{$&k} = $&size
        let k = k + 1
    end
    reset
    tran $&tmax $&tstop 0 $&tmax
    meas tran input when v(in)={{HALF}} cross=1
    let k = 0
    while k < count
        meas tran pin_{$&k} when v(p_{$&k})={{HALF}} cross=1
        meas tran cap_{$&k} when v(c_{$&k})={{HALF}} cross=1
        let target[k] = pin_{$&k} - input
        let delay_low[k] = cap_{$&k} - input
        let k = k + 1
    end
    destroy all

    * delays into the brackets' high ends
    let k = 0
    while k < count
        let size = high[k]
        alterparam cap_{$&k} = $&size
        let k = k + 1
    end
    reset
    tran $&tmax $&tstop 0 $&tmax
    meas tran input when v(in)={{HALF}} cross=1
    let k = 0
    while k < count
        meas tran cap_{$&k} when v(c_{$&k})={{HALF}} cross=1
        let delay_high[k] = cap_{$&k} - input
        let k = k + 1
    end
    destroy all

    * the bracket ends as first measured, which C++ checks against the pins' delays
    let k = 0
    while k < count
        let size = delay_low[k]
        echo "first_low{$&edge}_{$&k} = $&size"
        let size = delay_high[k]
        echo "first_high{$&edge}_{$&k} = $&size"
        let size = target[k]
        echo "target{$&edge}_{$&k} = $&size"
        let k = k + 1
    end

    * halve every bracket in log capacitance a fixed number of times, keeping the delays at its ends
    let step = 0
    while step < steps
        let k = 0
        while k < count
            let size = sqrt(low[k] * high[k])
            alterparam cap_{$&k} = $&size
            let k = k + 1
        end
        reset
        tran $&tmax $&tstop 0 $&tmax
        meas tran input when v(in)={{HALF}} cross=1
        let k = 0
        while k < count
            meas tran cap_{$&k} when v(c_{$&k})={{HALF}} cross=1
            let size = sqrt(low[k] * high[k])
            let delay = cap_{$&k} - input
            if delay > target[k]
                let high[k] = size
                let delay_high[k] = delay
            else
                let low[k] = size
                let delay_low[k] = delay
            end
            let k = k + 1
        end
        destroy all
        let step = step + 1
    end

    * the last bracket of each pin
    let k = 0
    while k < count
        let size = low[k]
        echo "low{$&edge}_{$&k} = $&size"
        let size = high[k]
        echo "high{$&edge}_{$&k} = $&size"
        let size = delay_low[k]
        echo "delay_low{$&edge}_{$&k} = $&size"
        let size = delay_high[k]
        echo "delay_high{$&edge}_{$&k} = $&size"
        let k = k + 1
    end
    echo "steps{$&edge} = $&step"
    let edge = edge + 1
end
.endc
.end
