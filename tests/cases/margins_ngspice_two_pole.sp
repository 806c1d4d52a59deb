* Two-pole loop, dc gain 1000, poles at 1 kHz and 1 MHz
* Generator of margins_ngspice_two_pole.dat, run here as ngspice -b margins_ngspice_two_pole.sp
V1 in 0 dc 0 ac 1
E1 a 0 in 0 1000
R1 a b 1k
C1 b 0 159.154943n
E2 c 0 b 0 1
R2 c out 1k
C2 out 0 159.154943p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
let t = v(out)
wrdata margins_ngspice_two_pole.dat t
.endc
.end
