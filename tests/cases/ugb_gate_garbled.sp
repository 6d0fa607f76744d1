UGB deck with a garbled gate capacitance
* Prints a gate capacitance that is not a number, so the proof must fail
V1 a 0 1
R1 a 0 1k
.control
op
echo "gm_input = 8.5e-05"
echo "gate_p_f = 4e-14fF"
.endc
.end
