* {{CELL}} input pins: the capacitor that gives {{DRIVER}} and a copy behind it the same 50 % delays as copies of each pin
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

* pin k: one driver into each net of copies of the pin in its side state (node p_k_j, copy outputs y_k_j_i), and one
* into each capacitor of the pin's sweep (nodes c_k_r), each capacitor its copies' total and buffered into a copy on
* each next load (outputs z_k_r_o)
{{CIRCUITS}}

.control
let span = {{SLEW}}/0.6 + {{SETTLE}}
let tstop = 20e-12 + {{STOP_SCALE}} * span
let tmax = {{SLEW}}/15
let edge = 1
let size = 0
let delay = 0

while edge < 3
    * edge 1 takes every pin up, edge 2 down, each sweep about the pin's own first guess
    if edge = 1
        alterparam start = {{START1}}
        alterparam end = {{END1}}
{{SWEEP1}}
    else
        alterparam start = {{END1}}
        alterparam end = {{START1}}
{{SWEEP2}}
    end
    reset
    tran $&tmax $&tstop 0 $&tmax
    meas tran input when v(in)={{HALF}} cross=1
{{MEASURES}}
    destroy all
    let edge = edge + 1
end
.endc
.end
