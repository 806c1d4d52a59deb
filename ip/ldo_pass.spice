* Pass device and Miller capacitor
.subckt ldo_pass VIN GATE OUT MILLER
XMP OUT GATE VIN VIN sg13_hv_pmos w=400u l=0.5u ng=40 ; 5 mA at about 1.5 V of Vsg at ss_cold, weak inversion at light load
XCC1 GATE MILLER cap_cmim w=51.6u l=51.6u             ; Cc1 16 pF as four 4 pF units, sets the crossover near 1 MHz
XCC2 GATE MILLER cap_cmim w=51.6u l=51.6u
XCC3 GATE MILLER cap_cmim w=51.6u l=51.6u
XCC4 GATE MILLER cap_cmim w=51.6u l=51.6u
.ends ldo_pass
