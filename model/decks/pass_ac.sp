Pass device with Cc1 and Rz, admittances and gate noise at the operating point
.include @header@
.include @netlist@
.param cextra=0 v_gate=2 v_out=1.2

VSUP VIN 0 DC {vdd} AC 0

* ADMITTANCES, GATE, DRAIN AND MILLER END HELD
VGATE GATE 0 DC {v_gate} AC 0
VOUT PASSOUT 0 DC {v_out} AC 0
VMILLER MILLER 0 DC {v_out} AC 0
XPASS VIN 0 GATE PASSOUT MILLER 0 VIN ldo_pass

* NOISE, DRAIN FED THROUGH A CHOKE
VGN GN 0 DC {v_gate} AC 0
VON ON_FEED 0 {v_out}
LON ON_FEED ON 1e9
VMN MN 0 {v_out}
XPASSN VIN 0 GN ON MN 0 VIN ldo_pass

* OUTPUT CAPACITOR
VCOUT VOUT 0 DC {v_out} AC 0
XCOUT VOUT 0 ldo_cout
@wire VOUT@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DRIVE GATE
alter @VGATE[acmag] = 1
ac dec 10 10 100meg
let y_gg = -i(VGATE)
let y_og = -i(VOUT)
let y_mg = -i(VMILLER)
wrdata pass_gate.dat y_gg y_og y_mg
alter @VGATE[acmag] = 0

* DRIVE DRAIN
alter @VOUT[acmag] = 1
ac dec 10 10 100meg
let y_oo = -i(VOUT)
let y_go = -i(VGATE)
wrdata pass_out.dat y_oo y_go
alter @VOUT[acmag] = 0

* DRIVE VIN
alter @VSUP[acmag] = 1
ac dec 10 10 100meg
let y_ov = -i(VOUT)
let y_gv = -i(VGATE)
wrdata pass_vin.dat y_ov y_gv
alter @VSUP[acmag] = 0

* OUTPUT CAPACITOR
alter @VCOUT[acmag] = 1
ac dec 10 10 100meg
let y_c = -i(VCOUT)
wrdata cout.dat y_c
alter @VCOUT[acmag] = 0

* INPUT-REFERRED NOISE
noise v(ON) VGN dec 10 1k 10meg
setplot previous
wrdata pass_noise.dat inoise_spectrum
.endc
.end
