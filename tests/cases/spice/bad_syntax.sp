* RC step with an unclosed brace in a resistor value
V1 in 0 pulse(0 1 1n 10p 10p 1 2)
R1 in out {1k
C1 out 0 1p

.tran 10p 3n
.measure tran tcross when v(out)=0.5 rise=1
.end
