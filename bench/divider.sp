Divider ratio FB over OUT at the regulated output, and its draw with the foot open

* OUTPUT AND FOOT SWITCH
VOUT OUT 0 1.2
VFWD DRIVE 0 {vdd}
RFWD DRIVE FWD 1k

XDUT OUT FB 0 FWD ldo_divider

.control
set num_threads=1
save v(OUT) v(FB) i(VOUT)
op
let ratio = v(FB)/v(OUT)
let total_kohm = -v(OUT)/i(VOUT)/1k
echo "ratio = $&ratio"
echo "total_kohm = $&total_kohm"

alter VFWD dc=0
op
let open_ua = -i(VOUT)*1e6
echo "open_ua = $&open_ua"
.endc
.end
