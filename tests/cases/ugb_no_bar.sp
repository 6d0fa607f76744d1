UGB deck without one bar
* Prints every figure of the proof's deck but bar_n_ohm, so the proof must fail
V1 a 0 1
R1 a 0 1k
.control
op
echo "gm_input = 8.5e-05"
echo "gm_output_p = 1.9e-04"
echo "gm_output_n = 1.6e-04"
echo "gate_p_f = 4e-14"
echo "gate_n_f = 7e-15"
echo "load_f = 5e-12"
echo "ugb_hz = 8.7e+06"
echo "adapter_ratio = 0.45"
echo "gate_ratio = 1.8"
echo "miller_f = 1.3e-12"
echo "plate_p_f = 6e-13"
echo "plate_n_f = 6e-13"
echo "bar_p_ohm = 6.9e+04"
.endc
.end
