* Common-source gain stage with the pass-gate hold
.subckt ldo_gain VIN VSS PBIAS IN OUT HOLD_N RAIL VB
* The pull-ups of the pass gate (M7, M13) hang from RAIL, which the reverse-blocking switch
* parts from VIN when VOUT rises above VIN, and every PMOS well sits on VB, the higher of VIN
* and VOUT. M18 shares M7's rail, so that a drop on RAIL does not move M7's current.
XM6 OUT IN VSS VSS sg13_hv_nmos w=20u l=4u ng=10       ; 20 uA at the current per W/L of M4 for zero systematic offset, gm6 129 uS
XM7 OUT PLOAD RAIL VB sg13_hv_pmos w=160u l=4u ng=20   ; ten units of M18, 20 uA lifts the gate through Cc1 at start-up

* SLOPE-FOLLOWING LOAD
* M7 mirrors the diode M18, which carries the 2 uA of M17 plus Cd dVIN/dt. On a supply edge M7
* therefore adds or takes off ten times Cd dVIN/dt, about what the pass gate's 16.5 pF (Cc1 and
* the pass device's Cgd) needs to follow VIN, from the first millivolt of the edge. Cd and Cc1
* are both MIM, so the match holds over the capacitor corners.
XM15 NREF PBIAS VIN VB sg13_hv_pmos w=8u l=4u          ; half a mirror unit, 1 uA, because a quarter unit copied four times raised the output noise by a third
XM16 NREF NREF VSS VSS sg13_hv_nmos w=4u l=4u ng=2
XM17 PLOAD NREF VSS VSS sg13_hv_nmos w=7.6u l=4u ng=4  ; 1.9 times M16, which gives 2.0 uA with the drain 2 V higher
XM18 PLOAD PLOAD RAIL VB sg13_hv_pmos w=16u l=4u ng=2  ; one mirror unit, so M7 carries 20 uA as before
XCD PLOAD VSS cap_cmim w=31u l=31u                     ; 1.45 pF, the size with the least line step (1.2 and 1.7 pF tried)

* GATE HOLD WITHOUT BIAS
* HOLD_N is low while no bias current flows, and M13 then holds the pass gate at RAIL.
* The bias current itself releases it: M11 then outruns the weak pull-down M12A/M12B.
* A power-down may pull HOLD_N low from outside, against the 8 uA of M11.
XM11 HOLD_N PBIAS VIN VB sg13_hv_pmos w=64u l=4u ng=8   ; four mirror units, 8 uA against at most 2.2 uA of M12
XM12A HOLD_N VIN HOLD_M VSS sg13_hv_nmos w=0.3u l=40u   ; pull-down of 0.5 to 2.2 uA, two long units in series
XM12B HOLD_M VIN VSS VSS sg13_hv_nmos w=0.3u l=40u      ; also keep HOLD_N low against the bias line's leak
XM13 OUT HOLD_N RAIL VB sg13_hv_pmos w=2u l=0.5u       ; holds the gate at the rail; short, it only has to outrun M6 at zero bias
.ends ldo_gain
