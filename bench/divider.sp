Divider ratio FB over OUT at the regulated output

* OUTPUT
VOUT OUT 0 1.2

XDUT OUT FB 0 ldo_divider

.control
set num_threads=1
save v(OUT) v(FB) i(VOUT)
op
let ratio = v(FB)/v(OUT)
let total_kohm = -v(OUT)/i(VOUT)/1k
echo "ratio = $&ratio"
echo "total_kohm = $&total_kohm"
.endc
.end
