pump bench placeholder
vdd vdd 0 {vdd}
r1 vdd 0 1k
.op
.control
run
echo "placeholder = 1"
.endc
.end
