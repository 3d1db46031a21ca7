* RC step through the test corner library
.lib "{{MODELS}}" {{CORNER}}
.param tstop={{STOP}}

V1 in 0 pulse(0 1 1n 10p 10p 1 2)
R1 in out {rload}
C1 out 0 {cload}

.tran 'tstop/200' 'tstop'
.measure tran tcross when v(out)={{LEVEL}} rise=1
.measure tran tend param='tstop'
.end
