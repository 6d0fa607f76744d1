Garbled UGB deck
* Prints a unity-gain frequency that is not a number, so the proof must fail
V1 a 0 1
R1 a 0 1k
.control
op
echo "gm_input = 8.5e-05"
echo "ugb_hz = 7.2e+06.3"
.endc
.end
