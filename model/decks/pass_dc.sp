Pass device current against its gate with the output held
.include @header@
.include @netlist@
.param cextra=0 v_out=1.2

VSUP VIN 0 {vdd}
VGATE GATE 0 {vdd-1}
XPASS VIN 0 GATE PASSOUT MILLER 0 VIN ldo_pass
VOUT PASSOUT 0 {v_out}
VMILLER MILLER 0 {v_out}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(VOUT)
dc VGATE 0.5 3.6 1m
let current = i(VOUT)
wrdata pass_dc.dat current
.endc
.end
