* Common-source gain stage with the pass-gate hold
.subckt ldo_gain VIN VSS PBIAS IN OUT HOLD_N
XM6 OUT IN VSS VSS sg13_hv_nmos w=20u l=4u ng=10       ; 20 uA at the current per W/L of M4 for zero systematic offset, gm6 129 uS
XM7 OUT PLOAD VIN VIN sg13_hv_pmos w=160u l=4u ng=20   ; ten mirror units, 20 uA lifts the gate through Cc1 at start-up

* LOAD WITH A LAGGING GATE
* M7's gate PLOAD reaches PBIAS through Rl, so M7 still carries 20 uA in regulation. When VIN
* rises fast, PLOAD lags and M7 lifts the pass gate with several times its bias, because 20 uA
* into Cc1 cannot follow the return from a supply dip.
XRL PBIAS PLOAD VSS rhigh w=0.5u l=34u b=0             ; 100 kohm; above it M7 outruns M6 at 5 mA and the output collapses
XCL PLOAD ARM cap_cmim w=25.8u l=25.8u                  ; Cl 1 pF, grounded through M14
XM14 ARM HOLD_N VSS VSS sg13_hv_nmos w=2u l=0.5u        ; Cl floats while the hold is on, so it cannot load PBIAS without bias
XCB PBIAS VIN cap_cmim w=31.6u l=31.6u                  ; 1.5 pF, the coupling to VIN that M7's gate gave PBIAS before

* GATE HOLD WITHOUT BIAS
* HOLD_N is low while no bias current flows, and M13 then holds the pass gate at VIN.
* The bias current itself releases it: M11 then outruns the weak pull-down M12A/M12B.
* A power-down may pull HOLD_N low from outside, against the 8 uA of M11.
XM11 HOLD_N PBIAS VIN VIN sg13_hv_pmos w=64u l=4u ng=8  ; four mirror units, 8 uA against at most 2.2 uA of M12
XM12A HOLD_N VIN HOLD_M VSS sg13_hv_nmos w=0.3u l=40u   ; pull-down of 0.5 to 2.2 uA, two long units in series
XM12B HOLD_M VIN VSS VSS sg13_hv_nmos w=0.3u l=40u      ; also keep HOLD_N low against the bias line's leak
XM13 OUT HOLD_N VIN VIN sg13_hv_pmos w=2u l=0.5u        ; holds the gate at VIN; short, it only has to outrun M6 at zero bias
.ends ldo_gain
