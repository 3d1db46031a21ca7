* Prints its one measure with a value that is not a number
V1 in 0 1
R1 in 0 1k
.control
op
echo "tcross = 1.2.3x"
.endc
.end
