Output capacitor read at 100 kHz

* OUTPUT
VOUT OUT 0 dc 1.2 ac 1

XDUT OUT 0 ldo_cout

.control
set num_threads=1
save i(VOUT)
ac lin 1 100k 100k
let cap_pf = abs(imag(i(VOUT)))/(2*pi*100k)*1e12
echo "cap_pf = $&cap_pf"
.endc
.end
