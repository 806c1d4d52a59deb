* Power-good comparator for READY
.subckt ldo_ready VIN VSS PBIAS VREF OUT FWD PG
* DIVIDER
* TAP is 6/13 of OUT, so it meets VREF with the output at 1.0833 V (90.3 % of 1.2 V).
XR1 OUT N1 VSS rhigh w=1.5u l=82u b=0  ; 76.5 kohm units of 120 um2, 3 sigma of the ratio near 0.4 %
XR2 N1 N2 VSS rhigh w=1.5u l=82u b=0
XR3 N2 N3 VSS rhigh w=1.5u l=82u b=0
XR4 N3 N4 VSS rhigh w=1.5u l=82u b=0
XR5 N4 N5 VSS rhigh w=1.5u l=82u b=0
XR6 N5 N6 VSS rhigh w=1.5u l=82u b=0
XR7 N6 TAP VSS rhigh w=1.5u l=82u b=0
XR8 TAP N8 VSS rhigh w=1.5u l=82u b=0
XR9 N8 N9 VSS rhigh w=1.5u l=82u b=0
XR10 N9 N10 VSS rhigh w=1.5u l=82u b=0
XR11 N10 N11 VSS rhigh w=1.5u l=82u b=0
XR12 N11 N12 VSS rhigh w=1.5u l=82u b=0
XR13 N12 FOOT VSS rhigh w=1.5u l=82u b=0
XRD1 VSS VSS VSS rhigh w=1.5u l=82u b=0
XRD2 VSS VSS VSS rhigh w=1.5u l=82u b=0
XMF FOOT FWD VSS VSS sg13_hv_nmos w=4u l=0.5u  ; opens the divider in reverse, about 400 ohm when on

* COMPARATOR
* CB is high while TAP is below VREF.
XMT CT PBIAS VIN VIN sg13_hv_pmos w=4u l=4u        ; 0.5 uA
XMA CA VREF CT VIN sg13_hv_pmos w=4u l=4u ng=2     ; 16 um2 a side for offset
XMB CB TAP CT VIN sg13_hv_pmos w=4u l=4u ng=2
XMLA CA CA VSS VSS sg13_hv_nmos w=4u l=8u ng=2     ; 32 um2 a side, so the loads add no more offset than the pair
XMLB CB CA VSS VSS sg13_hv_nmos w=4u l=8u ng=2

* GOOD
* CB and FO are not pulled all the way to VIN, so they drive NMOS gates alone.
XMP2 GD PBIAS VIN VIN sg13_hv_pmos w=2u l=4u       ; 0.25 uA, drawn only while the output is low
XMN2 GD CB VSS VSS sg13_hv_nmos w=1u l=2u          ; the current density of XMLB, so it trips at CB = CA

* DEGLITCH TIMER
* While GD is low, XMDC charges CF, and FO rises once CF passes VREF. GD high empties CF and
* clears FO at once.
XMDC FC PBIAS VIN VIN sg13_hv_pmos w=1u l=4u       ; 0.125 uA
XMDR FC GD VSS VSS sg13_hv_nmos w=1u l=0.5u
XCF FC VSS cap_cmim w=32u l=32u                   ; 1.54 pF, VREF in about 6 us at 2 uA of bias
XMFT FT PBIAS VIN VIN sg13_hv_pmos w=1u l=4u       ; 0.125 uA
XMFA FO VREF FT VIN sg13_hv_pmos w=1u l=2u
XMFB FD FC FT VIN sg13_hv_pmos w=1u l=2u
XMFD FD FD VSS VSS sg13_hv_nmos w=2u l=2u
XMFM FO FD VSS VSS sg13_hv_nmos w=2u l=2u
XMFO FO GD VSS VSS sg13_hv_nmos w=1u l=0.5u

* OUTPUT
* X falls only while the output is low and the timer has run out.
XMP3 X PBIAS VIN VIN sg13_hv_pmos w=2u l=4u        ; 0.25 uA, drawn only while PG is low
XMN3A X CB XS VSS sg13_hv_nmos w=1u l=2u
XMN3B XS FO VSS VSS sg13_hv_nmos w=1u l=2u

* Both inverters take their supply through a bias copy, so that nothing flows from VIN while
* the bias line is cut and X floats.
XMH4 VL4 PBIAS VIN VIN sg13_hv_pmos w=2u l=0.5u
XCV4 VL4 VSS cap_cmim w=12u l=12u                  ; steadies the starved supply when X switches, which stopped
XMP4 XB X VL4 VIN sg13_hv_pmos w=1u l=0.5u
XMN4 XB X VSS VSS sg13_hv_nmos w=1u l=0.5u
XMH5 VL5 PBIAS VIN VIN sg13_hv_pmos w=2u l=0.5u
XCV5 VL5 VSS cap_cmim w=12u l=12u                  ; the simulator with a timestep too small
XMP5 PG XB VL5 VIN sg13_hv_pmos w=2u l=0.5u
XMN5 PG XB VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends ldo_ready
