* Pass device and Miller capacitor with its nulling resistor
.subckt ldo_pass VIN VSS GATE OUT MILLER ISENSE VB
* The well sits on VB, the higher of VIN and VOUT, so that a held output cannot forward the
* drain-to-well diode of MP into an unpowered input.
XMP OUT GATE VIN VB sg13_hv_pmos w=800u l=0.5u ng=80 ; gm/ID 19 at 90 uA for the light-load output pole, 5 mA at |Vgs| 1.15 V at ss_cold
XCC1 GATE CZ cap_cmim w=51.6u l=51.6u               ; Cc1 16 pF in four 4 pF units, crossover 1 MHz at tt
XCC2 GATE CZ cap_cmim w=51.6u l=51.6u
XCC3 GATE CZ cap_cmim w=51.6u l=51.6u
XCC4 GATE CZ cap_cmim w=51.6u l=51.6u
XRZ CZ MILLER VSS rppd w=2u l=15.2u b=0             ; Rz 2 kohm: its zero lifts the light-load margin at ff cold with wcs passives

* SENSE DEVICE OF THE CURRENT LIMIT
* One narrow finger inside the pass array, at the pass gate and source, so that both see the same
* gradient. A 0.8 um finger carries more current per width than the 10 um fingers of MP, so the
* ratio at 5 mA is 1:800 to 1:900, not 1:1000. ldo_limit compares its drain current ISENSE.
XMS ISENSE GATE VIN VB sg13_hv_pmos w=0.8u l=0.5u ng=1      ; 5.9 uA at 5 mA, tt
.ends ldo_pass
