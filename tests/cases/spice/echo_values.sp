* Prints the lines that the job gives
V1 in 0 1
R1 in 0 1k
.control
op
{{LINES}}
.endc
.end
