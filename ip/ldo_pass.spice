* Pass device and Miller capacitor with its nulling resistor
.subckt ldo_pass VIN VSS GATE OUT MILLER
XMP OUT GATE VIN VIN sg13_hv_pmos w=800u l=0.5u ng=80 ; gm/ID 19 at 90 uA for the light-load output pole, 5 mA at |Vgs| 1.15 V at ss_cold
XCC1 GATE CZ cap_cmim w=51.6u l=51.6u               ; Cc1 16 pF in four 4 pF units, crossover 1 MHz at tt
XCC2 GATE CZ cap_cmim w=51.6u l=51.6u
XCC3 GATE CZ cap_cmim w=51.6u l=51.6u
XCC4 GATE CZ cap_cmim w=51.6u l=51.6u
XRZ CZ MILLER VSS rppd w=2u l=15.2u b=0             ; Rz 2 kohm: its zero lifts the light-load margin at ff cold with wcs passives
.ends ldo_pass
