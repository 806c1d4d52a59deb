* Enable, soft-start and READY
.subckt ldo_enable VIN VSS EN IBIAS VREF SS HOLD_N GATE EAOUT VOUT READY RAIL VB FWD PG
* EN PULL-DOWN
* Six long devices in series keep an open pin low with well under 1 uA at EN = VIN = 3.6 V.
XMPD1 EN VIN PD1 VSS sg13_hv_nmos w=0.3u l=40u
XMPD2 PD1 VIN PD2 VSS sg13_hv_nmos w=0.3u l=40u
XMPD3 PD2 VIN PD3 VSS sg13_hv_nmos w=0.3u l=40u
XMPD4 PD3 VIN PD4 VSS sg13_hv_nmos w=0.3u l=40u
XMPD5 PD4 VIN PD5 VSS sg13_hv_nmos w=0.3u l=40u
XMPD6 PD5 VIN VSS VSS sg13_hv_nmos w=0.3u l=40u

* EN RECEIVER
* The trip point is where the input devices sink the load MLA. In the on state MI2 joins MI, so EN
* must fall further to turn off than it rose to turn on, which gives the hysteresis with no current
* while EN is low. The receiver is fast, and the EN filter below sets the delay.
XMI X EN VSS VSS sg13_hv_nmos w=1u l=1.4u          ; W/L 0.71 puts the on trip below 1.0 V at ss_cold
XMIS X ON XN VSS sg13_hv_nmos w=2u l=0.5u          ; on-state switch on the X side, so no charge is dumped into X
XMI2 XN EN VSS VSS sg13_hv_nmos w=1.5u l=1.2u      ; with MI, W/L 1.96 keeps the off trip above 0.4 V at ff_hot
XMLA2 XA VSS VIN VIN sg13_hv_pmos w=0.5u l=20u     ; load, 0.5 to 1.8 uA, so X rises in tens of ns
XMLA1 X VSS XA VIN sg13_hv_pmos w=0.5u l=20u
XCX X VIN cap_cmim w=6u l=6u                      ; X follows a supply ramp while EN is low
XMN1 ON X VSS VSS sg13_hv_nmos w=2u l=0.5u
XMP1 ON X VIN VIN sg13_hv_pmos w=0.5u l=2u
XCON ON VSS cap_cmim w=4u l=4u                    ; gives the regenerative snap a capacitance of its own

* EN FILTER
* While ON is low, a bias copy charges CF, and FO rises once CF passes VREF. ON high empties CF and
* holds FO low, also while the bias is cut.
XMFC FC IBIAS VIN VIN sg13_hv_pmos w=2u l=4u       ; 1/8 of a mirror unit, 0.25 uA
XMFR FC ON VSS VSS sg13_hv_nmos w=1u l=0.5u
XCF FC VSS cap_cmim w=11u l=11u                   ; 180 fF, VREF in 0.36 us at 2 uA of bias
XMFT FT IBIAS VIN VIN sg13_hv_pmos w=2u l=4u       ; comparator tail, 0.25 uA
XMFA FO VREF FT VIN sg13_hv_pmos w=1u l=2u         ; long for a low offset against VREF
XMFB FD FC FT VIN sg13_hv_pmos w=1u l=2u
XMFD FD FD VSS VSS sg13_hv_nmos w=2u l=2u
XMFM FO FD VSS VSS sg13_hv_nmos w=2u l=2u          ; FO low while CF is below VREF
XMFO FO ON VSS VSS sg13_hv_nmos w=1u l=0.5u        ; clears FO as soon as EN returns

* SHUTDOWN LATCH
* SD high is the shutdown. FO sets it, and RD, which follows ON 60 to 260 ns late, resets it. A set
* that has resolved therefore lasts long enough to empty DLY, and the off completes. A set cut
* short by ON can still leave SD near its balance point for a moment (design note on the EN filter).
* The reset is not taken from the hold, because that loop through SD left the operating point
* unsolved in some runs. A latch leaning towards SD high did the same, so this one leans towards SD low.
XMSET SDB FO VSS VSS sg13_hv_nmos w=2u l=0.5u      ; overrides XMPB
XMPB SDB SD VIN VIN sg13_hv_pmos w=1u l=0.5u
XMNB SDB SD VSS VSS sg13_hv_nmos w=0.5u l=2u       ; weak, as is XMPA
XMPA SD SDB VIN VIN sg13_hv_pmos w=0.5u l=2u
XMNA SD SDB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMRS SD RD VSS VSS sg13_hv_nmos w=4u l=0.5u        ; overrides XMPA
XCSD SD VIN cap_cmim w=5u l=5u                    ; with XCSDB, starts the latch in shutdown on a supply ramp
XCSDB SDB VSS cap_cmim w=5u l=5u
XMN6 ONB ON VSS VSS sg13_hv_nmos w=1u l=0.5u
XMP6 ONB ON VIN VIN sg13_hv_pmos w=2u l=0.5u
XMN7 RD ONB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMP7 RD ONB VIN VIN sg13_hv_pmos w=0.5u l=20u      ; weak, sets the reset delay with XCRD
XCRD RD VSS cap_cmim w=10u l=10u                  ; 150 fF
XMN2 RUN SD VSS VSS sg13_hv_nmos w=1u l=0.5u
XMP2 RUN SD VIN VIN sg13_hv_pmos w=2u l=0.5u

* BIAS LINE CUT
XMBC IBIAS RUN VIN VIN sg13_hv_pmos w=2u l=0.5u    ; lifts the bias line to VIN when off, the sink's current then flows here

* WAKE-UP DELAY
* The gate hold stays on until DLY crosses the threshold of MND, about 3 us after EN, so that
* a supply still ramping when EN is asserted cannot pull the output up.
XMDC DLY IBIAS VIN VIN sg13_hv_pmos w=2u l=4u      ; 1/8 of a mirror unit, 0.25 uA
XMDR DLY SD VSS VSS sg13_hv_nmos w=2u l=0.5u       ; SD follows a supply ramp with EN low, so DLY is reset then too
XCD DLY VSS cap_cmim w=25.8u l=25.8u              ; 1 pF
XMNL DLYB DLY VSS VSS sg13_hv_nmos w=1u l=1u
XMPL DLYB DLY VIN VIN sg13_hv_pmos w=0.5u l=20u    ; weak, so the trip is near the NMOS threshold
XCDB DLYB VIN cap_cmim w=12u l=12u                ; 216 fF, so that DLYB follows a supply ramp against its drawn wiring
XMN3 HOLDB DLYB VSS VSS sg13_hv_nmos w=1u l=0.5u
XMP3 HOLDB DLYB VIN VIN sg13_hv_pmos w=2u l=0.5u
XCHB HOLDB VSS cap_cmim w=25u l=25u
XMN4 HOLD HOLDB VSS VSS sg13_hv_nmos w=2u l=0.5u
XMP4 HOLD HOLDB VIN VIN sg13_hv_pmos w=4u l=0.5u
XCH HOLD VIN cap_cmim w=10u l=10u

* HOLD
XMHN HOLD_N HOLD VSS VSS sg13_hv_nmos w=2u l=0.5u  ; overrides the 8 uA of M11
XMGH GATE HOLDB RAIL VB sg13_hv_pmos w=256u l=0.5u ng=32  ; wide, so the gate follows a supply ramp from 0.3 V, below the threshold
XMEA EAOUT HOLD VSS VSS sg13_hv_nmos w=1u l=0.5u   ; M6 off while the EA has no bias
XMDL DF HOLD VSS VSS sg13_hv_nmos w=1u l=2u           ; limited path, 90 to 145 uA at 1.2 V at tt, so it cannot pull a backup supply down
XMDE DF LOWV DS VSS sg13_hv_nmos w=48u l=0.5u ng=8
XMDIS DS HOLD VSS VSS sg13_hv_nmos w=48u l=0.5u ng=8
XMDF VOUT FWD DF VSS sg13_hv_nmos w=96u l=0.5u ng=16

* OUTPUT LOW
* LOWV is HOLD while the output is below about 0.6 V, and joins the strong path of the
* discharge, which then holds the output against a supply ramp coupled through Cc1.
XMLP LOWV VOUT HOLD VIN sg13_hv_pmos w=2u l=8u      ; weak, so the trip stays near the NMOS threshold
XMLN LOWV VOUT VSS VSS sg13_hv_nmos w=2u l=0.5u
XCLV LOWV HOLD cap_cmim w=25u l=25u                ; LOWV follows HOLD on a supply ramp

* SOFT-START
XMSC SS IBIAS VIN VIN sg13_hv_pmos w=2u l=4u       ; 0.25 uA into 4 pF, VREF in 8 us at 2 uA and 10.7 us at 1.5 uA
XMSR SS HOLD VSS VSS sg13_hv_nmos w=1u l=0.5u
XCSS SS VSS cap_cmim w=51.6u l=51.6u              ; 4 pF, so that start-up settles by 30 us at 1.5 uA of bias, ss_hot

* END OF SOFT-START
* A copy of the EA input pair at its current density. CB falls once the SS side carries
* less than 1/32 of the tail, where M2B has handed over to M2.
XMCT CT IBIAS VIN VIN sg13_hv_pmos w=4u l=4u       ; 0.5 uA
XMCA CA VREF CT VIN sg13_hv_pmos w=1u l=2u
XMCB CB SS CT VIN sg13_hv_pmos w=1u l=2u
XMCD CA CA VSS VSS sg13_hv_nmos w=8u l=2u
XMCM CB CA VSS VSS sg13_hv_nmos w=0.5u l=4u        ; 1/32 of MCD
XMCBR CB SD VSS VSS sg13_hv_nmos w=1u l=0.5u      ; defines the comparator while its tail is cut
XMNR NR CB VSS VSS sg13_hv_nmos w=1u l=1u
XMPR1 NRP HOLD VIN VIN sg13_hv_pmos w=1u l=1u
XMPR2 NR VSS NRP VIN sg13_hv_pmos w=0.5u l=20u
XMNRR NR HOLD VSS VSS sg13_hv_nmos w=1u l=0.5u     ; NR low until the hold ends, so READY cannot glitch
XMN5 NRB NR VSS VSS sg13_hv_nmos w=1u l=0.5u
XMP5 NRB NR VIN VIN sg13_hv_pmos w=2u l=0.5u

* READY DRIVER
* SD pulls READY low at once, ahead of the hold, to keep the delay from EN short. PG, the
* output's own comparator, joins at the top of the stack, where its node sits at VIN while the
* output is good; at the bottom its node floated near a threshold and stopped the simulator.
XMN8 PGB PG VSS VSS sg13_hv_nmos w=1u l=0.5u
XMP8 PGB PG VIN VIN sg13_hv_pmos w=2u l=0.5u
XMRP3 RG PGB VIN VIN sg13_hv_pmos w=4u l=0.5u
XMRP0 RQ SD RG VIN sg13_hv_pmos w=4u l=0.5u
XMRP1 RP HOLD RQ VIN sg13_hv_pmos w=4u l=0.5u
XMRP2 READY NRB RP VIN sg13_hv_pmos w=4u l=0.5u
XMRN1 READY HOLD VSS VSS sg13_hv_nmos w=2u l=0.5u
XMRN2 READY NRB VSS VSS sg13_hv_nmos w=2u l=0.5u
XMRN3 READY SD VSS VSS sg13_hv_nmos w=2u l=0.5u
XMRN4 READY PGB VSS VSS sg13_hv_nmos w=2u l=0.5u
.ends ldo_enable
