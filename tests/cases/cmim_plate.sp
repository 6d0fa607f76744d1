One cap_cmim plate of 20 x 20 um at 1 MHz
V1 top 0 dc 0 ac 1
X1 top 0 cap_cmim w=20u l=20u
.control
ac lin 1 1meg 1meg
let plate_ff = abs(imag(i(V1))) / (2 * pi * 1e6) * 1e15
print plate_ff
.endc
.end
